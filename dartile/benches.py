import shutil
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECKS = ("dc", "step", "mc", "superposition")

# step bench: the first hold sets code 0 ahead of the full-scale step
STEP_START = 20.0
STEP_FULL_SCALE = 300.0
STEP_HOLD = 150.0
STEP_EDGE = 0.5


class BenchError(ValueError):
    pass


def full_scale(resolution):
    return 2 ** resolution - 1


def carries(resolution, unary_msbs):
    """The major carries: the first step of the unary segments, then the
    midscale carry where it is another."""
    found = []
    binary = resolution - unary_msbs
    if unary_msbs:
        found.append((2 ** binary - 1, 2 ** binary))
    middle = (2 ** (resolution - 1) - 1, 2 ** (resolution - 1))
    if middle not in found:
        found.append(middle)
    return found


def dc_codes(resolution):
    return tuple(range(full_scale(resolution) + 1))


def superposition_codes(resolution, unary_msbs):
    """Code 0, each binary bit alone, then each thermometer line count alone."""
    binary = resolution - unary_msbs
    return ((0,) + tuple(1 << bit for bit in range(binary))
            + tuple(line << binary for line in range(1, 2 ** unary_msbs)))


def step_dc_codes(resolution, unary_msbs):
    """Codes of the step bench's first transient; full scale comes last, after
    the smallest step that reaches it, so that its bias tail has settled."""
    return ((0,) + tuple(code for pair in carries(resolution, unary_msbs) for code in pair)
            + (full_scale(resolution),))


def step_codes(resolution, unary_msbs):
    return ((0, full_scale(resolution), 0)
            + tuple(code for pair in carries(resolution, unary_msbs) for code in pair))


def step_holds(resolution, unary_msbs):
    """Hold of every code of step_codes(), in ns."""
    codes = step_codes(resolution, unary_msbs)
    return (STEP_START, STEP_FULL_SCALE) + (STEP_HOLD,) * (len(codes) - 2)


def probe_line(resolution, unary_msbs):
    """The gate line that turns on at the midscale carry."""
    return 2 ** (unary_msbs - 1) - 1 if unary_msbs else 0


# deck text

def _bit(code, bit):
    return code >> bit & 1


def _pwl(codes, bit):
    """Points of a code bit that changes at every hold boundary, in hold
    units, with the deck's edge."""
    level = ("0", "{vdd}")
    points = [f"0 {level[_bit(codes[0], bit)]}"]
    for index in range(1, len(codes)):
        before, after = _bit(codes[index - 1], bit), _bit(codes[index], bit)
        if before != after:
            points.append(f"{{{index}*hold}} {level[before]} {{{index}*hold + edge}} {level[after]}")
    return points


def _lines(head, words, width=90):
    """A SPICE element split over continuation lines."""
    lines, line = [], head
    for word in words:
        if len(line) + len(word) + 1 > width and line.strip() != "+":
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return lines


def _pwl_sources(codes, resolution):
    lines = []
    for bit in reversed(range(resolution)):
        points = _pwl(codes, bit)
        points[0] = "pwl(" + points[0]
        points[-1] += ")"
        lines += _lines(f"vd{bit} d{bit} 0", points)
    return lines


def _pulse_sources(resolution):
    lines = []
    for bit in reversed(range(resolution)):
        span = 2 ** bit
        lines.append(f"vd{bit} d{bit} 0 pulse(0 {{vdd}} {{{span} * hold}} {{edge}} {{edge}} "
                     f"{{{span} * hold - edge}} {{{2 * span} * hold}})")
    return lines


def macro_lines(spec):
    """The reference current, the macro's instance and its IREF sink."""
    bits = " ".join(f"d{bit}" for bit in reversed(range(spec.resolution)))
    return [f".param iref={spec.reference_current:g}",
            f"xdut vdd vss iref {bits} out rtn {spec.name}",
            "biref iref vss i = {iref} * tanh(v(iref) / 0.1)"]


def _control(spec, **variables):
    vectors = " ".join(f"v(d{bit})" for bit in reversed(range(spec.resolution)))
    lines = [".control",
             f"set code_vectors = \"{vectors}\"",
             f"set bench_unit_current = {spec.unit_current:g}",
             f"set bench_unary_msbs = {spec.unary_msbs}"]
    lines += [f"set {name} = \"{value}\"" for name, value in variables.items()]
    return lines + [".endc"]


def dc_include(spec):
    codes = dc_codes(spec.resolution)
    return [*_pulse_sources(spec.resolution), *macro_lines(spec),
            f".csparam dc_stop={{{len(codes)} * hold}}", *_control(spec)]


def gradient_include(spec):
    """The dc bench's codes, then full scale held once more, over which the
    gradient study steps every source gate by a common shift."""
    codes = dc_codes(spec.resolution) + (full_scale(spec.resolution),)
    return [*_pwl_sources(codes, spec.resolution), *macro_lines(spec),
            f".csparam dc_stop={{{len(codes)} * hold}}", *_control(spec)]


def mc_include(spec, name="mc"):
    codes = superposition_codes(spec.resolution, spec.unary_msbs)
    if name == "superposition":
        codes += dc_codes(spec.resolution)
    return [*_pwl_sources(codes, spec.resolution), *macro_lines(spec),
            f".csparam {name}_stop={{{len(codes)} * hold}}", *_control(spec)]


def step_include(spec):
    codes = step_dc_codes(spec.resolution, spec.unary_msbs)
    line = probe_line(spec.resolution, spec.unary_msbs)
    return [*_pwl_sources(codes, spec.resolution), *macro_lines(spec),
            f".csparam step_dc_stop={{{len(codes)} * hold}}",
            *_control(spec, step_probe=f"v(xdut.g{line})")]


def _ns(value):
    return f"{value:g}e-9"


def step_edges(spec):
    """The alter commands that turn the code sources into the step waveforms,
    between the two transients of the step bench."""
    codes = step_codes(spec.resolution, spec.unary_msbs)
    holds = step_holds(spec.resolution, spec.unary_msbs)
    starts = [sum(holds[:index]) for index in range(len(codes))]
    level = ("0", "$&supply")
    lines = [".control"]
    for bit in reversed(range(spec.resolution)):
        points = [f"0 {level[_bit(codes[0], bit)]}"]
        for index in range(1, len(codes)):
            before, after = _bit(codes[index - 1], bit), _bit(codes[index], bit)
            if before != after:
                start = starts[index]
                points.append(f"{_ns(start)} {level[before]} {_ns(start + STEP_EDGE)} "
                              f"{level[after]}")
        lines.append(f"alter vd{bit} pwl = [ {' '.join(points)} ]")
    lines.append(f"set step_stop = {_ns(sum(holds))}")
    return lines + [".endc"]


def includes(spec):
    """Name -> text of every include of the macro's benches."""
    head = f"* written by dartile build for {spec.name}"
    texts = {"dc.inc": dc_include(spec), "step.inc": step_include(spec),
             "step_edges.inc": step_edges(spec), "mc.inc": mc_include(spec),
             "superposition.inc": mc_include(spec, "superposition")}
    return {name: "\n".join([head, *lines, ""]) for name, lines in texts.items()}


def write(spec, out, decks=ROOT / "benches"):
    """The includes of SPEC's macro, with the shared decks beside them, into
    OUT/bench."""
    folder = Path(out) / "bench"
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in includes(spec).items():
        (folder / name).write_text(text)
    for deck in DECKS:
        source = Path(decks) / f"{deck}.sp"
        if not source.is_file():
            raise BenchError(f"no bench deck {source}")
        shutil.copyfile(source, folder / source.name)
    return folder
