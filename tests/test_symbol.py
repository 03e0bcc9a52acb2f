import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from dartile import spec as specs
from dartile import tiler
from dartile.views import symbol
from dartile.views.symbol import SymbolError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "symbol"
FAULTS = ROOT / "tests" / "faults"
SPICE = ROOT / "build" / "spice" / "phase_weight.spice"
SCRIPTS = ("symbol_missing_pin.py", "symbol_renamed_pin.py", "symbol_swapped_numbers.py")
PATCH = FAULTS / "symbol_sorted_pins.patch"
NETLIST = "tb.spice"
TIMEOUT = 60
PIN = re.compile(r"B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}")


class NetlistError(Exception):
    pass


def ports_of(name):
    return tiler.macro_ports(specs.load(ROOT / "specs" / f"{name}.yaml"))


PHASE_PORTS = ports_of("phase_weight")
GAIN_PORTS = ports_of("gain_weight")


def wiring(ports):
    """Net that tests/cases/symbol/tb_NAME.sch wires to each pin: VSS goes to
    GND, every other pin to a net of its own name in lower case."""
    return {port: "GND" if port == "VSS" else port.lower() for port in ports}


# netlist check

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def instance_pins(text, name):
    """Nets of the one instance line of subcircuit NAME, in pin order."""
    found = []
    for line in logical_lines(text):
        tokens = line.split()
        while tokens and "=" in tokens[-1]:
            tokens.pop()
        if len(tokens) > 1 and tokens[0][0] in "xX" and tokens[-1].lower() == name.lower():
            found.append(tokens[1:-1])
    if len(found) != 1:
        raise NetlistError(f"{len(found)} instance lines of {name} in the netlist")
    return found[0]


def definition_ports(text, name):
    """Ports of the one .subckt line of NAME, the one xschem writes from the
    symbol's pin names."""
    found = []
    for line in logical_lines(text):
        tokens = line.split()
        if len(tokens) > 1 and tokens[0].lower() == ".subckt" and tokens[1].lower() == name.lower():
            found.append(tokens[2:])
    if len(found) != 1:
        raise NetlistError(f"{len(found)} .subckt lines of {name} in the netlist")
    return found[0]


def check_netlist(text, name, ports, nets):
    pins = instance_pins(text, name)
    wired = [nets[port] for port in ports]
    if pins != wired:
        raise NetlistError(f"{name} placed on {' '.join(pins)}, the testbench wires "
                           f"{' '.join(wired)}")
    written = definition_ports(text, name)
    if written != list(ports):
        raise NetlistError(f"{name} symbol pins {' '.join(written)}, subcircuit ports "
                           f"{' '.join(ports)}")


# xschem runs

def run_xschem(schematic, library, folder):
    """SPICE netlist of SCHEMATIC with LIBRARY ahead of xschem's own library."""
    program = shutil.which("xschem")
    if program is None:
        raise NetlistError("xschem is not on PATH")

    # xschem exits 1 without a netlist when it cannot make HOME/.xschem
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    rcfile = folder / "xschemrc"
    rcfile.write_text(f"set XSCHEM_LIBRARY_PATH {{{library}}}\n"
                      "append XSCHEM_LIBRARY_PATH :$XSCHEM_SHAREDIR/xschem_library\n")
    out = folder / "netlist"
    out.mkdir()

    # xschem runs started together can fail unless undo is kept in memory
    command = [program, "-n", "-s", "-q", "-x", "-r", "--rcfile", str(rcfile),
               "--tcl", "set undo_type memory", "-o", str(out), "--netlist_filename", NETLIST,
               str(schematic)]
    try:
        result = subprocess.run(command, cwd=folder, env=os.environ | {"HOME": str(home)},
                                stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise NetlistError(f"xschem ran past {TIMEOUT} s") from None
    if result.returncode:
        tail = (result.stderr or result.stdout).strip().splitlines()[-1:]
        raise NetlistError(f"xschem exited {result.returncode}: {' '.join(tail)}")
    path = out / NETLIST
    if not path.is_file():
        raise NetlistError(f"xschem wrote no {NETLIST}")
    return path.read_text()


def netlist_testbench(name, text, folder):
    """Netlist of tb_NAME.sch with TEXT as the symbol of NAME."""
    library = folder / "library"
    library.mkdir(parents=True)
    (library / f"{name}.sym").write_text(text)
    netlist = run_xschem(CASES / f"tb_{name}.sch", library, folder)
    if f"** sym_path: {library / name}.sym" not in netlist:
        raise NetlistError(f"the netlist does not take {name}.sym from {library}")
    return netlist


def pins(text):
    """(name, x, y, attributes) of every pin box, in file order."""
    found = []
    for line in text.splitlines():
        match = PIN.fullmatch(line)
        if match:
            x1, y1, x2, y2 = (float(value) for value in match.groups()[:4])
            attributes = dict(item.split("=", 1) for item in match.group(5).split())
            found.append((attributes["name"], (x1 + x2) / 2, (y1 + y2) / 2, attributes))
    return found


def load_fault(name):
    loader = importlib.util.spec_from_file_location(Path(name).stem, FAULTS / name)
    module = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(module)
    return module


def patched_writer(folder):
    """dartile/views/symbol.py with symbol_sorted_pins.patch, from a copy."""
    copy = folder / "copy"
    (copy / "dartile" / "views").mkdir(parents=True)
    shutil.copy(ROOT / "dartile" / "views" / "symbol.py", copy / "dartile" / "views")
    result = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(PATCH)],
                            capture_output=True, text=True, timeout=TIMEOUT)
    assert result.returncode == 0, result.stdout + result.stderr
    loader = importlib.util.spec_from_file_location(
        "symbol_sorted_pins", copy / "dartile" / "views" / "symbol.py")
    module = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(module)
    return module


# symbol text

def test_same_bytes_twice(tmp_path):
    first = symbol.write("phase_weight", PHASE_PORTS, tmp_path / "first.sym")
    second = symbol.write("phase_weight", PHASE_PORTS, tmp_path / "second.sym")
    assert first.read_bytes() == second.read_bytes()
    assert first.read_bytes() == symbol.symbol_text("phase_weight", PHASE_PORTS).encode()


def test_header_names_a_subcircuit():
    text = symbol.symbol_text("phase_weight", PHASE_PORTS)
    assert text.startswith("v {xschem version=")
    assert "K {type=subcircuit\n" in text
    assert 'format="@name @pinlist @symname"' in text
    assert 'template="name=x1"' in text
    for shown in ("T {@symname}", "T {@name}", "B 4 "):
        assert shown in text


def test_pins_follow_the_subcircuit():
    found = pins(symbol.symbol_text("phase_weight", PHASE_PORTS))
    assert [pin[0] for pin in found] == list(PHASE_PORTS)
    assert [pin[3]["sim_pinnumber"] for pin in found] == [str(number) for number in range(1, 12)]
    assert {pin[0]: pin[3]["dir"] for pin in found} == {
        "VDD": "inout", "VSS": "inout", "IREF": "inout", "D5": "in", "D4": "in", "D3": "in",
        "D2": "in", "D1": "in", "D0": "in", "OUT": "out", "RTN": "inout"}


def test_pins_sit_on_the_grid_and_their_sides():
    text = symbol.symbol_text("phase_weight", PHASE_PORTS)
    found = pins(text)
    for name, x, y, _ in found:
        assert x % 10 == 0 and y % 10 == 0, name
        assert x > 0 if name in ("OUT", "RTN") else x < 0, name
    left = [(y, name) for name, x, y, _ in found if x < 0]
    assert [name for _, name in sorted(left)] == list(PHASE_PORTS[:-2])
    for name in PHASE_PORTS:
        assert f"T {{{name}}} " in text


def test_three_bit_port_list():
    assert GAIN_PORTS == ("VDD", "VSS", "IREF", "D2", "D1", "D0", "OUT", "RTN")
    found = pins(symbol.symbol_text("gain_weight", GAIN_PORTS))
    assert [pin[0] for pin in found] == list(GAIN_PORTS)
    assert [pin[3]["dir"] for pin in found] == ["inout"] * 3 + ["in"] * 3 + ["out", "inout"]
    assert all(x % 10 == 0 and y % 10 == 0 for _, x, y, _ in found)


@pytest.mark.parametrize("name, ports, message", [
    ("phase_weight", (), "no ports"),
    ("phase_weight", ("VDD", "VSS", "D0", "D0"), "D0 given twice"),
    ("phase_weight", ("VDD", "D"), "port D: no direction"),
    ("phase_weight", ("VDD", "VG"), "port VG: no direction"),
    ("phase_weight", ("VDD", "D 1"), "not a pin name"),
    ("phase weight", PHASE_PORTS, "not a cell name"),
    ("", PHASE_PORTS, "not a cell name"),
])
def test_bad_ports_are_refused(name, ports, message):
    with pytest.raises(SymbolError, match=message):
        symbol.symbol_text(name, ports)


# command line

def test_command_writes_the_symbol(tmp_path, capsys):
    out = tmp_path / "symbol" / "phase_weight.sym"
    assert symbol.main([str(ROOT / "specs" / "phase_weight.yaml"), "--out", str(out)]) == 0
    assert out.read_text() == symbol.symbol_text("phase_weight", PHASE_PORTS)
    assert str(out) in capsys.readouterr().out


@pytest.mark.parametrize("spec, message", [
    ("missing.yaml", "cannot read"),
    (CASES / "garbled_spec.yaml", "resolution"),
])
def test_command_on_a_bad_spec_fails(tmp_path, capsys, spec, message):
    out = tmp_path / "phase_weight.sym"
    assert symbol.main([str(tmp_path / spec), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("dartile.views.symbol: ") and message in error
    assert not out.exists()


def test_command_that_cannot_write_fails(tmp_path, capsys):
    blocker = tmp_path / "symbol"
    blocker.write_text("")
    out = blocker / "phase_weight.sym"
    assert symbol.main([str(ROOT / "specs" / "phase_weight.yaml"), "--out", str(out)]) == 1
    assert capsys.readouterr().err.startswith("dartile.views.symbol: cannot write")


def test_command_runs_as_a_module(tmp_path):
    out = tmp_path / "gain_weight.sym"
    result = subprocess.run([sys.executable, "-m", "dartile.views.symbol",
                             str(ROOT / "specs" / "gain_weight.yaml"), "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    assert result.returncode == 0, result.stderr
    assert out.read_text() == symbol.symbol_text("gain_weight", GAIN_PORTS)


# netlist check on written netlists

def test_check_passes_a_good_netlist():
    text = (CASES / "netlist_good.spice").read_text()
    assert instance_pins(text, "phase_weight") == [wiring(PHASE_PORTS)[port]
                                                   for port in PHASE_PORTS]
    check_netlist(text, "phase_weight", PHASE_PORTS, wiring(PHASE_PORTS))


def test_check_joins_continued_lines():
    text = (CASES / "netlist_continued.spice").read_text()
    check_netlist(text, "phase_weight", PHASE_PORTS, wiring(PHASE_PORTS))


@pytest.mark.parametrize("case, message", [
    ("netlist_no_instance.spice", "0 instance lines"),
    ("netlist_two_instances.spice", "2 instance lines"),
    ("netlist_other_cell.spice", "0 instance lines"),
    ("netlist_no_definition.spice", "0 .subckt lines"),
])
def test_check_fails_a_garbled_netlist(case, message):
    text = (CASES / case).read_text()
    with pytest.raises(NetlistError, match=message):
        check_netlist(text, "phase_weight", PHASE_PORTS, wiring(PHASE_PORTS))


def test_check_fails_one_net_off():
    text = (CASES / "netlist_good.spice").read_text().replace("d1 d0 out", "d0 d1 out")
    with pytest.raises(NetlistError, match="testbench wires"):
        check_netlist(text, "phase_weight", PHASE_PORTS, wiring(PHASE_PORTS))


def test_check_fails_an_empty_netlist():
    with pytest.raises(NetlistError, match="0 instance lines"):
        check_netlist("", "phase_weight", PHASE_PORTS, wiring(PHASE_PORTS))


# xschem netlists of the testbenches

@pytest.mark.parametrize("name, ports", [("phase_weight", PHASE_PORTS),
                                         ("gain_weight", GAIN_PORTS)])
def test_testbench_places_the_symbol_in_port_order(tmp_path, name, ports):
    netlist = netlist_testbench(name, symbol.symbol_text(name, ports), tmp_path)
    check_netlist(netlist, name, ports, wiring(ports))


def test_testbench_without_the_symbol_fails(tmp_path):
    library = tmp_path / "library"
    library.mkdir()
    netlist = run_xschem(CASES / "tb_phase_weight.sch", library, tmp_path)
    with pytest.raises(NetlistError, match="0 instance lines"):
        check_netlist(netlist, "phase_weight", PHASE_PORTS, wiring(PHASE_PORTS))


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(NetlistError, match="xschem exited 1"):
        run_xschem(tmp_path / "tb_nothing.sch", tmp_path, tmp_path)


def test_missing_xschem_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(NetlistError, match="not on PATH"):
        netlist_testbench("phase_weight", symbol.symbol_text("phase_weight", PHASE_PORTS),
                          tmp_path)


@pytest.mark.parametrize("body, message", [("exit 1", "xschem exited 1"),
                                           ("exit 0", "wrote no tb.spice"),
                                           ("exec sleep 5", "ran past")])
def test_failing_xschem_run_fails(tmp_path, monkeypatch, body, message):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake = bin_folder / "xschem"
    fake.write_text(f"#!/bin/sh\n{body}\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(sys.modules[__name__], "TIMEOUT", 1)
    with pytest.raises(NetlistError, match=message):
        netlist_testbench("phase_weight", symbol.symbol_text("phase_weight", PHASE_PORTS),
                          tmp_path)


# planted bugs

def test_faults_say_they_are_deliberate():
    for name in SCRIPTS:
        assert (FAULTS / name).read_text().startswith("# Deliberate test bug:"), name
    assert PATCH.read_text().startswith("Deliberate test bug:")


@pytest.mark.parametrize("name", SCRIPTS)
def test_fault_script_changes_the_symbol(tmp_path, name):
    path = tmp_path / "phase_weight.sym"
    good = symbol.write("phase_weight", PHASE_PORTS, path).read_text()
    result = subprocess.run([sys.executable, str(FAULTS / name), str(path)],
                            capture_output=True, text=True, timeout=TIMEOUT)
    assert result.returncode == 0, result.stderr
    assert path.read_text() != good


@pytest.mark.parametrize("name", SCRIPTS)
def test_fault_script_on_a_symbol_without_its_target_fails(tmp_path, name):
    path = tmp_path / "empty.sym"
    path.write_text("v {xschem version=3.4.7 file_version=1.2}\n")
    result = subprocess.run([sys.executable, str(FAULTS / name), str(path)],
                            capture_output=True, text=True, timeout=TIMEOUT)
    assert result.returncode == 1


@pytest.mark.parametrize("name, message", [
    ("symbol_missing_pin.py", "testbench wires"),
    ("symbol_renamed_pin.py", "symbol pins .*OUT VSSA"),
    ("symbol_swapped_numbers.py", "testbench wires"),
])
def test_planted_symbol_fails_the_check(tmp_path, name, message):
    text = load_fault(name).plant(symbol.symbol_text("phase_weight", PHASE_PORTS))
    netlist = netlist_testbench("phase_weight", text, tmp_path)
    with pytest.raises(NetlistError, match=message):
        check_netlist(netlist, "phase_weight", PHASE_PORTS, wiring(PHASE_PORTS))


def test_sorted_pins_patch_fails_the_check(tmp_path):
    writer = patched_writer(tmp_path)
    text = writer.symbol_text("phase_weight", PHASE_PORTS)
    assert text != symbol.symbol_text("phase_weight", PHASE_PORTS)
    netlist = netlist_testbench("phase_weight", text, tmp_path)
    with pytest.raises(NetlistError, match="placed on d0 d1 d2 d3 d4 d5"):
        check_netlist(netlist, "phase_weight", PHASE_PORTS, wiring(PHASE_PORTS))


# built views

@pytest.mark.built
def test_ports_match_the_built_subcircuit():
    assert definition_ports(SPICE.read_text(), "phase_weight") == list(PHASE_PORTS)
