import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "phase_weight.yaml"
SIZING = ROOT / "build" / "sizing" / "sizing.json"
NAME = "phase_weight"


def _build(out, seed):
    # two hash seeds expose any output that follows the order of a set
    env = dict(os.environ, PYTHONHASHSEED=str(seed))
    result = subprocess.run(
        [sys.executable, "-m", "dartile", "build", str(SPEC), "--out", str(out),
         "--sizing", str(SIZING)],
        cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return sorted(path.relative_to(out).as_posix() for path in out.rglob("*") if path.is_file())


@pytest.mark.built
def test_two_builds_give_the_same_bytes(tmp_path):
    # the builds run one after the other, so a time stamp in any file would differ
    first, second = tmp_path / "first", tmp_path / "second"
    files = _build(first, 1)
    assert _build(second, 2) == files
    for view in (f"gds/{NAME}.gds", f"lef/{NAME}.lef", f"spice/{NAME}.spice"):
        assert view in files, f"the build wrote no {view}"
    assert any(path.startswith("bench/") for path in files)
    differ = [path for path in files
              if (first / path).read_bytes() != (second / path).read_bytes()]
    assert differ == [], f"{len(differ)} of {len(files)} files differ between two builds"
