import os
import subprocess
import sys
from pathlib import Path

from dartile import kit

ROOT = Path(__file__).resolve().parents[1]
LOADS = 8

DRAW = """
import klayout.db as db
from dartile import kit
layout = db.Layout()
layout.dbu = 0.001
cell = kit.pcell(layout, "ptap1", w="1u", l="1u")
print(cell.name, cell.bbox().width())
"""

WATCHED = """
import os, sys
shared = os.environ["TMPDIR"]
def watch(event, args):
    path = args[0] if event == "open" and isinstance(args[0], str) else ""
    if os.path.dirname(path) == shared and path.endswith(".py"):
        print("opened", path)
sys.addaudithook(watch)
from dartile import kit
kit.load_pcells()
"""


def _start(code, env=None):
    return subprocess.Popen([sys.executable, "-c", code], cwd=ROOT, env=env, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)


def test_concurrent_loads_all_draw():
    runs = [_start(DRAW) for _ in range(LOADS)]
    results = [(run.wait(timeout=120), run.stdout.read()) for run in runs]
    failed = [output for code, output in results if code != 0]
    assert not failed, failed[0]
    for _code, output in results:
        assert output.startswith("ptap1"), output


def test_load_leaves_the_shared_temporary_folder_alone(tmp_path):
    env = {**os.environ, "TMPDIR": str(tmp_path)}
    run = _start(WATCHED, env)
    assert run.wait(timeout=120) == 0
    output = run.stdout.read()
    assert "opened" not in output, output
    assert list(tmp_path.iterdir()) == []


# ngspice logs

STEPPED = """Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node xdut.seg7
Note: Dynamic gmin stepping completed
"""


def test_singular_matrix_fails_a_run():
    assert kit.log_failures(STEPPED) == ["Warning: singular matrix:  check node xdut.seg7"]


def test_singular_matrix_inside_a_completed_stepping_passes():
    assert kit.log_failures(STEPPED, stepping=True) == []


def test_singular_matrix_after_the_stepping_fails():
    log = STEPPED + "Warning: singular matrix:  check node xdut.out\n"
    assert kit.log_failures(log, stepping=True) == ["Warning: singular matrix:  check node xdut.out"]


def test_stepping_that_does_not_complete_fails():
    log = "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node a\n"
    assert kit.log_failures(log, stepping=True) == ["Warning: singular matrix:  check node a"]


def test_errors_fail_with_stepping():
    log = STEPPED + "Error: no such vector v(x)\ntran failed!\n"
    assert kit.log_failures(log, stepping=True) == ["Error: no such vector v(x)",
                                                    "tran failed!"]
