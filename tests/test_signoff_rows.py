import json
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from dartile import sizing

ROOT = Path(__file__).parent.parent
CONFIG = ROOT / "signoff" / "phase_weight.toml"
LIMITS = ROOT / "signoff" / "phase_weight.limits.toml"
SIZING = ROOT / "build" / "sizing" / "sizing.json"
PHASE_WEIGHTS = (8, 8, 8, 8, 8, 8, 8, 4, 2, 1)


def rows():
    return {row["name"]: row for path in (LIMITS, CONFIG)
            for row in tomllib.loads(path.read_text())["spec"]}


def inside(row, value):
    return row["min"] <= value <= row["max"]


def built_sigma():
    return json.loads(SIZING.read_text())["sigma_iu"]


@pytest.mark.built
def test_mc_spread_bounds_follow_the_sizing():
    expected = math.sqrt(15) * built_sigma()
    row = rows()["mc_spread"]
    assert row["statistic"] == "sigma"
    assert row["min"] == pytest.approx(0.7 * expected, abs=1e-5)
    assert row["max"] == pytest.approx(1.4 * expected, abs=1e-5)


@pytest.mark.built
@pytest.mark.parametrize("scale, passes", [(0.69, False), (0.71, True), (1.39, True),
                                           (1.41, False)])
def test_mc_spread_just_inside_and_past_each_bound(scale, passes):
    assert inside(rows()["mc_spread"], scale * math.sqrt(15) * built_sigma()) == passes


@pytest.mark.built
@pytest.mark.parametrize("scale, passes", [(0.5, False), (0.7, True), (1.0, True),
                                           (1.3, True), (2.0, False)])
def test_mc_spread_of_a_drawn_array(scale, passes):
    # 40 arrays of the segmented transfer with the sizing's unit mismatch
    # scaled, one fixed seed, read as the row reads the mc bench
    row = rows()["mc_spread"]
    dnl = sizing.carry_dnl(scale * built_sigma(), PHASE_WEIGHTS, 3, 2, 32, row["samples"])
    assert inside(row, float(np.std(dnl, ddof=1))) == passes


def test_mc_rows_share_the_runs_of_the_yield_row():
    found = rows()
    for name in ("mc_spread", "mc_full_scale"):
        for key in ("samples", "corners", "at"):
            assert found[name][key] == found["mc_yield"][key], (name, key)


def test_full_scale_bounds_of_the_samples_equal_the_row():
    found = rows()
    assert (found["mc_full_scale"]["min"], found["mc_full_scale"]["max"]) == (
        found["full_scale"]["min"], found["full_scale"]["max"])
    assert "statistic" not in found["mc_full_scale"]


TEMPERATURE_ROWS = {"dnl_temp": "dnl", "inl_temp": "inl", "full_scale_temp": "full_scale",
                    "supply_current_temp": "supply_current", "fine_steps_temp": "fine_steps",
                    "settling_temp": "settling", "hold_error_temp": "hold_error",
                    "unit_current_temp": "unit_current",
                    "unit_source_margin_temp": "unit_source_margin",
                    "unit_cascode_margin_temp": "unit_cascode_margin"}


@pytest.mark.parametrize("name, base", sorted(TEMPERATURE_ROWS.items()))
def test_temperature_row_holds_the_limit_of_its_row(name, base):
    found = rows()
    row, reference = found[name], found[base]
    assert row["figure"] == reference["figure"]
    assert (row.get("min"), row.get("max")) == (reference.get("min"), reference.get("max"))
    assert row["at"] == {"vdd": 3.0, "temp": [-40, 125]}
    bench = row["figure"].split(".")[0]
    expected = ["ss_bcs", "ss_wcs"] if bench == "unit" else ["ss_wcs", "ff_wcs"]
    assert row["corners"] == expected


def test_every_temperature_row_is_listed():
    assert {name for name in rows() if name.endswith("_temp")} == set(TEMPERATURE_ROWS)


def test_half_width_fault_row_is_one_point_of_the_locked_dnl_row():
    found = rows()
    row, locked = found["dnl_ss_typ"], found["dnl"]
    assert row["figure"] == locked["figure"] and row["max"] == locked["max"]
    assert row["corners"] == ["ss_typ"] and row["at"] == {"vdd": 3.3}
    faults = {fault["name"]: fault for fault in tomllib.loads(CONFIG.read_text())["fault"]}
    assert faults["half_width_unit"]["fails"] == "spec:dnl_ss_typ"
