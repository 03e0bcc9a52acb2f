import json
import math
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CONFIG = ROOT / "signoff" / "phase_weight.toml"
LIMITS = ROOT / "signoff" / "phase_weight.limits.toml"
SIZING = ROOT / "build" / "sizing" / "sizing.json"


def rows():
    return {row["name"]: row for path in (LIMITS, CONFIG)
            for row in tomllib.loads(path.read_text())["spec"]}


@pytest.mark.built
def test_mc_spread_bounds_follow_the_sizing():
    expected = math.sqrt(15) * json.loads(SIZING.read_text())["sigma_iu"]
    row = rows()["mc_spread"]
    assert row["statistic"] == "sigma"
    assert row["min"] == pytest.approx(expected / 2, abs=1e-5)
    assert row["max"] == pytest.approx(expected * 2, abs=1e-5)


def test_mc_rows_share_the_runs_of_the_yield_row():
    found = rows()
    for name in ("mc_spread", "mc_full_scale"):
        for key in ("samples", "corners", "at"):
            assert found[name][key] == found["mc_yield"][key], (name, key)


def test_full_scale_bounds_of_the_samples_equal_the_row():
    found = rows()
    assert (found["mc_full_scale"]["min"], found["mc_full_scale"]["max"]) == (299.25, 330.75)
    assert "statistic" not in found["mc_full_scale"]
