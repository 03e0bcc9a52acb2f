from dartile.design import cell_name


def mos(name, drain, gate, source, bulk, device, model="sg13_hv_pmos", m=1):
    return f"X{name} {drain} {gate} {source} {bulk} {model} {device.spice()} m={m}"


def rppd(name, first, second, bulk, width, length, bends=0):
    return f"X{name} {first} {second} {bulk} rppd w={width:g}u l={length:g}u b={bends} m=1"


def subckt(name, ports, lines):
    return "\n".join([f".subckt {name} {ports}", *lines, ".ends", ""])


def _pair(name, ports, source_nets, cascode_nets, sizes):
    return subckt(name, ports, [mos("MS", *source_nets, sizes.source),
                                mos("MC", *cascode_nets, sizes.cascode)])


def unit_source(sizes, name="unit_source"):
    return _pair(name, "VDD VG VCAS D", ("mid", "VG", "VDD", "VDD"),
                 ("D", "VCAS", "mid", "VDD"), sizes)


def dummy(sizes, name="dummy"):
    return _pair(name, "VDD", ("VDD",) * 4, ("VDD",) * 4, sizes)


MOS_MODELS = ("sg13_hv_pmos", "sg13_hv_nmos")
KIT_DEVICES = (*MOS_MODELS, "rppd")


def model_index(words):
    """Index of the model or subcircuit of an instance line's WORDS, the last
    word before the parameters, or None for another line."""
    if not words or not words[0].upper().startswith("X"):
        return None
    return max(index for index, word in enumerate(words) if "=" not in word)


def prefixed(text, macro):
    """TEXT with every subcircuit that it defines or instantiates but the
    kit's devices named as a cell of MACRO."""
    lines = []
    for line in text.split("\n"):
        words = line.split()
        place = 1 if words[:1] == [".subckt"] and len(words) > 1 else model_index(words)
        if place is None:
            lines.append(line)
            continue
        if place and words[place] not in KIT_DEVICES:
            words[place] = cell_name(macro, words[place])
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines)


def devices(text):
    """(model, w, l, ng, m) of every kit MOS line of a netlist, in order.

    The model is the last word before the parameters, so rppd lines and
    subcircuit instances, whatever their node count, are passed over.
    """
    found = []
    for line in text.splitlines():
        words = line.split()
        place = model_index(words)
        if place is None or words[place] not in MOS_MODELS:
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        found.append((words[place], params.get("w"), params.get("l"),
                      params.get("ng", "1"), params.get("m", "1")))
    return found


def macro(design, subcircuits):
    """The macro's SPICE: every primitive subcircuit once, then the top
    subcircuit with one instance per placed cell, ports in order."""
    lines = []
    for instance in design.instances:
        nets = " ".join(net for _, net in instance.nets)
        lines.append(f"X{instance.name} {nets} {design.cell_name(instance.cell)}")
    return "\n".join([*subcircuits, subckt(design.name, " ".join(design.ports), lines)])
