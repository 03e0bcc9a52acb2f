from dartile.primitives.unit_source import UnitSizes


def _mos(name, drain, gate, source, bulk, device):
    return (f"X{name} {drain} {gate} {source} {bulk} sg13_hv_pmos "
            f"{device.spice()} m=1")


def _pair(name, ports, source_nets, cascode_nets, sizes):
    return "\n".join([
        f".subckt {name} {ports}",
        _mos("MS", *source_nets, sizes.source),
        _mos("MC", *cascode_nets, sizes.cascode),
        ".ends", ""])


def unit_source(sizes: UnitSizes, name="unit_source"):
    return _pair(name, "VDD VG VCAS D", ("mid", "VG", "VDD", "VDD"),
                 ("D", "VCAS", "mid", "VDD"), sizes)


def dummy(sizes: UnitSizes, name="dummy"):
    return _pair(name, "VDD", ("VDD",) * 4, ("VDD",) * 4, sizes)


def devices(text):
    """(model, w, l, ng, m) of every MOS line of a netlist, in order."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X") or len(words) < 6:
            continue
        params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        found.append((words[5], params.get("w"), params.get("l"),
                      params.get("ng", "1"), params.get("m", "1")))
    return found
