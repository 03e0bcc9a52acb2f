import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dartile import benches, kit, measure, spec as specs, tiler
from dartile.primitives.decoder import Segmentation, above

ROOT = benches.ROOT
SPEC = ROOT / "specs" / "phase_weight.yaml"
CONFIG = ROOT / "signoff" / "phase_weight.toml"
BUILD = ROOT / "build" / "veriloga"
CHARACTERISATION = BUILD / "char"
BENCHES = ROOT / "build" / "bench"
RUNS = "run"
INSTANCE = "nmodel"

# characterisation point
CORNER = "tt"
SUPPLY = 3.3
TEMPERATURE = 27

# comparison bounds
TRANSFER_LIMIT = 0.05
FULL_SCALE_LIMIT = 0.5
SETTLE_LIMIT = 20.0
# the quiescent bias is 1.5 % of the supply current and the IREF branch 3 %,
# so a model without either of them fails this bound
SUPPLY_LIMIT = 0.5

# smoothing of the thresholds, in V; the code inputs swing the full supply,
# the decoder lines 1 V
INPUT_WIDTH = 0.03
LINE_WIDTH = 0.02
# knee of the IREF diode, in V
KNEE = 0.01

# delay run: the midscale carry with the step bench's input edge
DELAY_EDGE = 20e-9
DELAY_STOP = 40e-9


class ModelError(RuntimeError):
    pass


# characterisation

def read_post(path):
    """Figures printed as "name = number" in a post.log."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {path} ({error.strerror or error})") from None
    figures = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*", line)
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ModelError(f"{path}:{number}: cannot read {line.strip()!r}")
        figures[match.group(1)] = value
    return figures


def figure(figures, name, path):
    if name not in figures:
        raise ModelError(f"{path}: no {name}")
    return figures[name]


def point(run, bench):
    """The folder of a signoff sim run of BENCH at the model's point, which
    must be there once."""
    folders = sorted(path for path in (Path(run) / "spec" / bench).glob("*") if path.is_dir())
    found = [folder for folder in folders if at_point(run_settings(folder))]
    if len(found) != 1:
        raise ModelError(f"{Path(run) / 'spec' / bench}: {len(found)} of {len(folders)} run "
                         f"folders at {CORNER}, {SUPPLY:g} V, {TEMPERATURE} C, expected one")
    return found[0]


def run_settings(folder):
    """Corner of the thick-oxide devices, supply, temperature and reference
    current of a signoff run, the last of each in its run.sp."""
    path = Path(folder) / "run.sp"
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path} ({error.strerror or error})") from None
    found = {}
    for name, pattern in (("corner", r"\.lib\s+\S*cornerMOShv\.lib\s+mos_(\S+)"),
                          ("vdd", r"\.param\s+vdd\s*=\s*(\S+)"),
                          ("temp", r"\.temp\s+(\S+)"),
                          ("iref", r"\.param\s+iref\s*=\s*(\S+)")):
        values = re.findall(rf"(?im)^{pattern}\s*$", text)
        if not values:
            raise ModelError(f"{path}: no {name}")
        try:
            found[name] = values[-1] if name == "corner" else float(values[-1])
        except ValueError:
            raise ModelError(f"{path}: cannot read {name} {values[-1]}") from None
    return found


def at_point(settings):
    return (settings["corner"], settings["vdd"], settings["temp"]) == (CORNER, SUPPLY,
                                                                       TEMPERATURE)


def code_zero(folder):
    """VDD, V(IREF) and the supply current at code 0 of a dc run."""
    try:
        _, _, held = measure.held_transfer(
            Path(folder) / "dc_tran.txt", lambda macro: benches.dc_codes(macro.resolution))
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None
    return held["v(vdd)"][0], held["v(iref)"][0], -held["i(vsupply)"][0]


@dataclass(frozen=True)
class Parameter:
    name: str
    value: float
    about: str
    low: str = "(0:inf)"


def characterise(spec, char=CHARACTERISATION):
    """The model's parameters from the spec and the characterisation runs
    dc, dc_iref and step in CHAR."""
    char = Path(char)
    step = point(char / "step", "step")
    post = step / "post.log"
    step_figures = read_post(post)
    delay = figure(step_figures, "decoder_delay_ns", post) * 1e-9
    wiring = figure(step_figures, "c_wiring_pf", post) * 1e-12

    nominal = point(char / "dc", "dc")
    raised = point(char / "dc_iref", "dc")
    first, second = run_settings(nominal)["iref"], run_settings(raised)["iref"]
    if first != spec.reference_current:
        raise ModelError(f"{nominal}: IREF of {first:g} A, the spec's is "
                         f"{spec.reference_current:g} A")
    if not second > first:
        raise ModelError(f"{raised}: IREF of {second:g} A is not above {first:g} A")
    vdd, pin, supply = code_zero(nominal)
    _, raised_pin, _ = code_zero(raised)
    drop = vdd - pin
    resistance = (pin - raised_pin) / (second - first)
    bias = supply - first - benches.full_scale(spec.resolution) * spec.unit_current
    if not 0 < drop < vdd:
        raise ModelError(f"{nominal}: IREF sits {drop:.4g} V below VDD")
    if not resistance > 0:
        raise ModelError(f"{raised}: V(IREF) does not fall as IREF rises")
    if not bias >= 0:
        raise ModelError(f"{nominal}: the supply current at code 0 is {bias * 1e6:.4g} uA "
                         "short of IREF and every unit")
    if not (delay > 0 and wiring >= 0):
        raise ModelError(f"{post}: a decoder delay of {delay:g} s and a wiring capacitance "
                         f"of {wiring:g} F")

    point_name = f"{CORNER}, {SUPPLY:g} V, {TEMPERATURE} C"
    return (
        Parameter("unit_current", spec.unit_current, "unit current of the spec"),
        Parameter("reference_current", spec.reference_current,
                  "reference current of the spec, which gives the unit current"),
        Parameter("load_resistance", spec.load_resistance, "load resistance of the spec"),
        Parameter("wiring_capacitance", wiring,
                  f"c_wiring_pf of the step run at {point_name}", "[0:inf)"),
        Parameter("decoder_delay", delay, f"decoder_delay_ns of the step run at {point_name}"),
        Parameter("bias_current", bias,
                  f"supply current at code 0 of the dc run at {point_name}, less IREF "
                  "and every unit", "[0:inf)"),
        Parameter("reference_drop", drop, f"VDD - V(IREF) at code 0 of the dc run at "
                                          f"{point_name}"),
        Parameter("reference_resistance", resistance,
                  f"V(IREF) of the dc runs at {first * 1e6:g} uA and {second * 1e6:g} uA, "
                  "the slope between them"),
    )


# model text

def _bit(name):
    return f"bit{name[1:]}"


def smooth_logic(term):
    """A decoder condition of above() as a product form over the bit
    levels, exact at the rails."""
    if isinstance(term, str):
        return _bit(term)
    operator, terms = term
    parts = [smooth_logic(part) for part in terms]
    if operator == "and":
        return " * ".join(part if " " not in part else f"({part})" for part in parts)
    return "1 - " + " * ".join(f"(1 - {part})" for part in parts)


def targets(segmentation):
    """Level of every segment's decoder line from the bit levels, the
    thermometer lines first."""
    bits = segmentation.inputs[:segmentation.unary_msbs]
    lines = [smooth_logic(above(bits, line)) for line in range(segmentation.lines)]
    return lines + [f"bit{bit}" for bit in reversed(range(segmentation.binary_bits))]


def verilog_a(spec, parameters):
    """Text of the behavioural model of SPEC with PARAMETERS as defaults."""
    segmentation = Segmentation(spec.resolution, spec.unary_msbs)
    ports = tiler.macro_ports(spec)
    bits = [_bit(name) for name in segmentation.inputs]
    segments = range(segmentation.segments)
    lines = [f"line{segment}" for segment in segments]
    weights = segmentation.weights

    text = ['`include "disciplines.vams"', "",
            f"module {spec.name}({', '.join(ports)});",
            f"    inout {', '.join(ports)};",
            f"    electrical {', '.join(ports)};",
            f"    electrical {', '.join(lines)};", ""]
    for parameter in parameters:
        text += [f"    // {parameter.about}",
                 f"    parameter real {parameter.name} = {parameter.value:.6g} "
                 f"from {parameter.low};"]
    text += [f"    parameter real input_width = {INPUT_WIDTH:g} from (0:inf);",
             f"    parameter real line_width = {LINE_WIDTH:g} from (0:inf);",
             f"    parameter real knee = {KNEE:g} from (0:inf);", "",
             f"    real half, lag, excess, offset, reference, scale, steered, "
             f"{', '.join(bits)};",
             f"    real {', '.join(f'on{segment}' for segment in segments)};", "",
             "    analog begin"]

    text += ["        // code bits against half the supply",
             "        half = V(VDD, VSS) / 2;"]
    for bit, name in zip(bits, segmentation.inputs):
        text.append(f"        {bit} = 0.5 * (1 + tanh((V({name}, VSS) - half) / input_width));")

    text += ["",
             "        // OpenVAF drops absdelay() and transition() in a simulation, so each",
             "        // decoder line is a first-order lag compared again at half level",
             "        lag = decoder_delay / ln(2);"]
    for segment, target in enumerate(targets(segmentation)):
        target = target if " " not in target else f"({target})"
        text += [f"        I(line{segment}, VSS) <+ V(line{segment}, VSS) - {target};",
                 f"        I(line{segment}, VSS) <+ lag * ddt(V(line{segment}, VSS));",
                 f"        on{segment} = 0.5 * (1 + tanh((V(line{segment}, VSS) - 0.5) "
                 "/ line_width));"]

    text += ["",
             "        // reference input, a diode-connected device with a smooth knee; the",
             "        // knee term puts the nominal current at exactly reference_drop",
             "        offset = reference_resistance * reference_current;",
             "        excess = V(VDD, IREF) - reference_drop + offset "
             "- knee * knee / (4 * offset);",
             "        reference = (excess + sqrt(excess * excess + knee * knee)) "
             "/ (2 * reference_resistance);",
             "        I(VDD, IREF) <+ reference;",
             "        scale = reference / reference_current;"]

    terms = [f"{weight} * on{segment}" for segment, weight in zip(segments, weights)]
    unary, binary = terms[:segmentation.lines], terms[segmentation.lines:]
    steered = " + ".join(unary or binary)
    if unary and binary:
        steered += "\n            + " + " + ".join(binary)
    text += ["",
             "        // segments to OUT, the rest of the units and the bias to VSS",
             f"        steered = {steered};",
             "        I(VDD, OUT) <+ scale * unit_current * steered;",
             f"        I(VDD, VSS) <+ scale * (unit_current * ({sum(weights)} - steered) "
             "+ bias_current);",
             "",
             "        // load and wiring",
             "        I(OUT, RTN) <+ V(OUT, RTN) / load_resistance;",
             "        I(OUT, VSS) <+ wiring_capacitance * ddt(V(OUT, VSS));",
             "    end",
             "endmodule", ""]
    return "\n".join(text)


def compile_model(source, target):
    """Compile SOURCE with OpenVAF into TARGET; a failed compile raises."""
    if shutil.which("openvaf") is None:
        raise ModelError("openvaf is not on PATH")
    target = Path(target)
    target.unlink(missing_ok=True)
    result = subprocess.run(["openvaf", str(source), "-o", str(target)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        log = re.sub(r"\x1b\[[0-9;]*m", "", result.stdout + result.stderr).strip()
        raise ModelError(f"openvaf failed on {source} (exit {result.returncode}): "
                         f"{log[-2000:]}")
    return target


def write(spec, char=CHARACTERISATION, out=BUILD):
    """Write the model of SPEC into OUT and compile it; the paths of the
    .va and .osdi files."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    source = out / f"{spec.name}.va"
    source.write_text(verilog_a(spec, characterise(spec, char)))
    return source, compile_model(source, out / f"{spec.name}.osdi")


# model runs

def cells(spec):
    ports = " ".join(tiler.macro_ports(spec))
    return (f"* {spec.name} behavioural model\n"
            f".model {spec.name}_model {spec.name}\n"
            f".subckt {spec.name} {ports}\n"
            f"{INSTANCE} {ports} {spec.name}_model\n"
            f".ends {spec.name}\n")


def spice_settings(config=CONFIG):
    path = Path(config)
    try:
        settings = tomllib.loads(path.read_text()).get("spice", {})
    except OSError as error:
        raise ModelError(f"cannot read {path} ({error.strerror or error})") from None
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"{path}: {error}") from None
    options = settings.get("options", "")
    init = settings.get("init", [])
    if not isinstance(options, str) or not isinstance(init, list):
        raise ModelError(f"{path}: [spice] options must be a string and init a list")
    return options, init


def inline(deck):
    """Text of DECK below its title line, each relative .include put in place."""
    deck = Path(deck)
    try:
        lines = deck.read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {deck} ({error.strerror or error})") from None
    text = []
    for line in lines[1:]:
        match = re.fullmatch(r"\s*\.include\s+(\S+)\s*", line, re.IGNORECASE)
        if match and not Path(match.group(1)).is_absolute():
            text.append(inline_file(deck.parent / match.group(1)))
        else:
            text.append(line)
    return "\n".join(text)


def inline_file(path):
    try:
        return path.read_text().rstrip("\n")
    except OSError as error:
        raise ModelError(f"cannot read {path} ({error.strerror or error})") from None


def blank_probe(text):
    """The deck without its decoder gate probe, which the model lacks."""
    probe = re.compile(r'(?m)^set step_probe = "[^"\n]*"$')
    if len(probe.findall(text)) != 1:
        raise ModelError("the step deck sets step_probe other than once")
    return probe.sub('set step_probe = ""', text)


def drop_inner_nodesets(text):
    """The deck without nodesets on nets inside the macro, which the model
    lacks. ngspice warns of a missing node on a .nodeset line of one node,
    but stops with a syntax error where the line names another."""
    lines = []
    for line in text.split("\n"):
        if re.match(r"\s*\.nodeset\s", line, re.IGNORECASE):
            line = re.sub(r"\s*v\(xdut\.[^)]*\)\s*=\s*(\{[^}]*\}|\S+)", "", line,
                          flags=re.IGNORECASE)
            if not re.search(r"v\(", line, re.IGNORECASE):
                continue
        lines.append(line)
    return "\n".join(lines)


def header(title, options):
    lines = [f"* {title}"]
    if options:
        lines.append(f".option {options}")
    return "\n".join(lines + [f".temp {TEMPERATURE}", f".param vdd={SUPPLY:g}",
                              ".include cells.spice"])


def run_deck(body, folder, spec, osdi, title, config=CONFIG):
    """Run BODY behind the usual header in FOLDER with the model; the log."""
    if shutil.which("ngspice") is None:
        raise ModelError("ngspice is not on PATH")
    options, init = spice_settings(config)
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    osdi = Path(osdi).resolve()
    if not osdi.is_file():
        raise ModelError(f"no compiled model {osdi}")
    (folder / ".spiceinit").write_text("\n".join(list(init) + [f"osdi '{osdi}'"]) + "\n")
    (folder / "cells.spice").write_text(cells(spec))
    (folder / "run.sp").write_text(header(title, options) + "\n"
                                   + drop_inner_nodesets(body).rstrip("\n") + "\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    bad = kit.log_failures(log)
    if result.returncode != 0 or bad:
        raise ModelError(f"ngspice failed in {folder}: "
                         f"{bad[0] if bad else 'exit ' + str(result.returncode)}")
    return log


def probe_name(spec):
    """The model's own decoder line of the midscale carry, as ngspice names it."""
    line = benches.probe_line(spec.resolution, spec.unary_msbs)
    return f"v(n.xdut.{INSTANCE}#line{line})"


def delay_deck(spec):
    """A carry from just below to just above midscale, with the model's line
    of the segment that turns on."""
    before, after = benches.carries(spec.resolution, spec.unary_msbs)[-1]
    edge = benches.STEP_EDGE * 1e-9
    sources = []
    for bit in reversed(range(spec.resolution)):
        first, second = ("{vdd}" if code >> bit & 1 else "0" for code in (before, after))
        sources.append(f"vd{bit} d{bit} 0 pwl(0 {first} {DELAY_EDGE:g} {first} "
                       f"{DELAY_EDGE + edge:g} {second})")
    vectors = " ".join(f"v(d{bit})" for bit in reversed(range(spec.resolution)))
    return "\n".join(sources + benches.macro_lines(spec) + [
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "cout out vss 1p",
        "vrtn rtn vss 0",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"tran 1p {DELAY_STOP:g} 0 5p",
        f"wrdata delay.txt v(vdd) {vectors} {probe_name(spec)}",
        ".endc",
        ".end"])


def model_delay(spec, folder):
    """Time from the input edge of the midscale carry to the half level of
    the model's line of the segment that turns on, in s."""
    names = measure.input_names(spec.resolution)
    probe = probe_name(spec)
    try:
        time, columns = measure.read_wrdata(Path(folder) / "delay.txt",
                                            ("v(vdd)",) + names + (probe,))
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None
    before, after = benches.carries(spec.resolution, spec.unary_msbs)[-1]
    vdd = float(np.median(columns["v(vdd)"]))
    try:
        edge = measure.edge_time(time, columns, before, after, vdd, names)
    except measure.MeasureError as error:
        raise ModelError(f"{folder}: {error}") from None
    crossings = [when for when in measure.crossing_times(time, columns[probe], 0.5)
                 if when >= edge]
    if not crossings:
        raise ModelError(f"{folder}: the model's line does not cross half level after "
                         "the edge")
    return crossings[0] - edge


def run_model(spec, osdi, out=BUILD / RUNS, decks=BENCHES, config=CONFIG):
    """The dc, step and delay runs of the model in OUT; the model's figures."""
    out = Path(out)
    decks = Path(decks)
    title = f"{spec.name} behavioural model at {CORNER}, {SUPPLY:g} V, {TEMPERATURE} C"
    run_deck(inline(decks / "dc.sp"), out / "dc", spec, osdi, title, config)
    run_deck(blank_probe(inline(decks / "step.sp")), out / "step", spec, osdi, title,
             config)
    run_deck(delay_deck(spec), out / "delay", spec, osdi, title, config)
    try:
        figures = measure.dc(out / "dc") | measure.settling(out / "step")
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None
    return figures | {"decoder_delay_ns": model_delay(spec, out / "delay") * 1e9}


# comparison

@dataclass(frozen=True)
class Behaviour:
    """What the comparison reads of one run: the output current and the
    supply current at every code, in A, and the settle times, in ns."""
    currents: np.ndarray
    supply: np.ndarray
    settle_rise_ns: float
    settle_fall_ns: float


def behaviour(dc_folder, step_folder, probe):
    """The Behaviour of a dc and a step run; PROBE where the step run holds
    the gate probe."""
    try:
        _, _, held = measure.held_transfer(
            Path(dc_folder) / "dc_tran.txt",
            lambda macro: benches.dc_codes(macro.resolution))
        figures = measure.settling(step_folder, probe=probe)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None
    return Behaviour(held["i(vrtn)"], -held["i(vsupply)"], figures["settle_rise_ns"],
                     figures["settle_fall_ns"])


def _percent(model, reference):
    return (model / reference - 1) * 100


def compare_behaviour(model, transistor):
    """Figures of MODEL against TRANSISTOR, and a failure for each bound
    that is not met."""
    reference = np.asarray(transistor.currents, dtype=float)
    currents = np.asarray(model.currents, dtype=float)
    if currents.shape != reference.shape or reference.ndim != 1 or reference.size < 2:
        raise ModelError(f"{currents.size} model codes against {reference.size} of the "
                         "transistor level")
    for name, values in (("model", currents), ("transistor level", reference)):
        if not np.all(np.isfinite(values)):
            raise ModelError(f"the {name} transfer is not finite")
    full = reference.size - 1
    lsb = (reference[-1] - reference[0]) / full
    if not lsb > 0:
        raise ModelError("the transistor-level transfer does not rise")
    for name, behaviour_ in (("model", model), ("transistor level", transistor)):
        values = (behaviour_.supply[-1], behaviour_.settle_rise_ns, behaviour_.settle_fall_ns)
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise ModelError(f"the {name} has a supply current of {values[0]:g} A and settle "
                             f"times of {values[1]:g} ns and {values[2]:g} ns")

    errors = np.abs(currents - reference) / lsb
    worst = int(np.argmax(errors))
    figures = {
        "transfer_error_lsb": float(errors[worst]),
        "transfer_worst_code": worst,
        "ifs_model_ua": float(currents[-1]) * 1e6,
        "ifs_transistor_ua": float(reference[-1]) * 1e6,
        "full_scale_error_pct": _percent(currents[-1], reference[-1]),
        "settle_rise_model_ns": model.settle_rise_ns,
        "settle_rise_transistor_ns": transistor.settle_rise_ns,
        "settle_rise_error_pct": _percent(model.settle_rise_ns, transistor.settle_rise_ns),
        "settle_fall_model_ns": model.settle_fall_ns,
        "settle_fall_transistor_ns": transistor.settle_fall_ns,
        "settle_fall_error_pct": _percent(model.settle_fall_ns, transistor.settle_fall_ns),
        "idd_full_scale_model_ua": float(model.supply[-1]) * 1e6,
        "idd_full_scale_transistor_ua": float(transistor.supply[-1]) * 1e6,
        "supply_error_pct": _percent(model.supply[-1], transistor.supply[-1]),
    }

    failures = []
    if figures["transfer_error_lsb"] > TRANSFER_LIMIT:
        failures.append(f"transfer: {figures['transfer_error_lsb']:.4g} LSB from the "
                        f"transistor level at code {worst}, more than {TRANSFER_LIMIT} LSB")
    for name, key, limit in (("full scale", "full_scale_error_pct", FULL_SCALE_LIMIT),
                             ("rising settle time", "settle_rise_error_pct", SETTLE_LIMIT),
                             ("supply current at full scale", "supply_error_pct",
                              SUPPLY_LIMIT)):
        if abs(figures[key]) > limit:
            failures.append(f"{name}: {figures[key]:+.4g} % from the transistor level, "
                            f"more than {limit} %")
    return figures, failures


def compare(model_folder=BUILD / RUNS, char=CHARACTERISATION):
    """Figures and failures of the model's dc and step runs in MODEL_FOLDER
    against the characterisation runs in CHAR."""
    model_folder, char = Path(model_folder), Path(char)
    model = behaviour(model_folder / "dc", model_folder / "step", probe=False)
    transistor = behaviour(point(char / "dc", "dc"), point(char / "step", "step"), probe=True)
    return compare_behaviour(model, transistor)


# command line

def _print(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dartile.views.veriloga")
    commands = parser.add_subparsers(dest="command", required=True)
    writing = commands.add_parser("write", help="write and compile the model")
    writing.add_argument("spec", nargs="?", default=str(SPEC))
    writing.add_argument("--char", default=str(CHARACTERISATION))
    writing.add_argument("--out", default=str(BUILD))
    running = commands.add_parser("run", help="run the model on the dc and step decks")
    running.add_argument("spec", nargs="?", default=str(SPEC))
    running.add_argument("--osdi", help="compiled model, default OUT/../NAME.osdi")
    running.add_argument("--decks", default=str(BENCHES))
    running.add_argument("--config", default=str(CONFIG))
    running.add_argument("--out", default=str(BUILD / RUNS))
    checking = commands.add_parser("check", help="compare the model with the transistor level")
    checking.add_argument("--model", default=str(BUILD / RUNS))
    checking.add_argument("--char", default=str(CHARACTERISATION))
    args = parser.parse_args(argv)

    try:
        if args.command == "write":
            for path in write(specs.load(args.spec), args.char, args.out):
                print(path)
        elif args.command == "run":
            spec = specs.load(args.spec)
            osdi = args.osdi or Path(args.out).parent / f"{spec.name}.osdi"
            _print(run_model(spec, osdi, args.out, args.decks, args.config))
        else:
            figures, failures = compare(args.model, args.char)
            _print(figures)
            for failure in failures:
                print(f"dartile.views.veriloga: {failure}", file=sys.stderr)
            return 1 if failures else 0
    except (ModelError, specs.SpecError) as error:
        print(f"dartile.views.veriloga: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
