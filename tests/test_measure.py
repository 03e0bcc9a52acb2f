from pathlib import Path

import numpy as np
import pytest

from dartile import measure
from dartile.measure import (DECODER_INPUTS, DECODER_LINES, TRANSIENT_CODES,
                             MeasureError, intended)

CASES = Path(__file__).parent / "cases" / "measure"
VDD = 3.3
HOLD = 4e-9
INPUT_EDGE = 0.2e-9
# (delay after the input edge starts, duration) of an ideal line edge
FALL = (0.3e-9, 0.2e-9)
RISE = (0.35e-9, 0.4e-9)


# an ideal decoder run written as the bench writes it

def write_run(folder, edges=None, dc_change=None):
    """DC and transient files of an ideal decoder.

    Every line edge is a ramp; EDGES maps (transition, line) to its own
    (delay, duration). DC_CHANGE maps (code, line) to a level in volts.
    """
    edges = edges or {}
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # dc
    levels = np.array([intended(code, VDD) for code in range(64)])
    for (code, line), value in (dc_change or {}).items():
        levels[code, DECODER_LINES.index(line)] = value
    codes = np.arange(64.0)
    rows = [" ".join(f"{value:.12e}" for value in [code, VDD, *row])
            for code, row in zip(codes, levels)]
    (folder / "decoder_dc.txt").write_text(
        " ".join(["v-sweep", "v(vdd)", *DECODER_LINES]) + "\n" + "\n".join(rows) + "\n")

    # transient: breakpoints of every waveform, then one common grid
    stop = len(TRANSIENT_CODES) * HOLD
    waves = {}
    for position, name in enumerate(DECODER_INPUTS):
        bit = 5 - position
        points = [(0.0, VDD * (TRANSIENT_CODES[0] >> bit & 1))]
        for index, (before, after) in enumerate(zip(TRANSIENT_CODES, TRANSIENT_CODES[1:])):
            start = (index + 1) * HOLD
            if (before ^ after) >> bit & 1:
                points += [(start, VDD * (before >> bit & 1)),
                           (start + INPUT_EDGE, VDD * (after >> bit & 1))]
        waves[name] = points
    for line_index, name in enumerate(DECODER_LINES):
        level = intended(TRANSIENT_CODES[0], VDD)[line_index]
        points = [(0.0, level)]
        for index, after in enumerate(TRANSIENT_CODES[1:]):
            new = intended(after, VDD)[line_index]
            if new != level:
                delay, duration = edges.get((index, name), RISE if new > level else FALL)
                start = (index + 1) * HOLD + delay
                points += [(start, level), (start + duration, new)]
                level = new
        waves[name] = points
    grid = sorted({0.0, stop} | {t for points in waves.values() for t, _ in points})
    columns = [np.full(len(grid), VDD)]
    for name in DECODER_INPUTS + DECODER_LINES:
        times, values = zip(*waves[name])
        columns.append(np.interp(grid, times, values))
    rows = [" ".join(f"{value:.12e}" for value in row) for row in zip(grid, *columns)]
    (folder / "decoder_tran.txt").write_text(
        " ".join(["time", "v(vdd)", *DECODER_INPUTS, *DECODER_LINES]) + "\n"
        + "\n".join(rows) + "\n")
    return folder


def transition(before, after):
    return list(zip(TRANSIENT_CODES, TRANSIENT_CODES[1:])).index((before, after))


def late(before, after, line, delay):
    """Edge override: LINE, which rises at this transition, starts DELAY late."""
    return {(transition(before, after), line): (RISE[0] + delay, RISE[1])}


def crossing_at(before, after, line, fraction):
    """Edge override: the rising LINE of a pair meets its falling partner at
    FRACTION of VDD. The partner falls from FALL[0] to FALL[0] + 0.2 ns; a
    0.2 ns rise starting at a crosses it at (0.5 ns - a) / 0.4 ns of VDD."""
    start = 0.5e-9 - 0.4e-9 * fraction
    return {(transition(before, after), line): (start, 0.2e-9)}


# hand calculations

def test_crossing_of_a_hand_made_pair():
    # G falls 0.3 to 0.5 ns, GB rises 0.35 to 0.75 ns: they meet at 0.45 ns,
    # where G has fallen by three quarters, so at 0.25 VDD = 0.825 V
    time, lines = measure.read_wrdata(CASES / "pair_quarter.txt", ("v(g0)", "v(gb0)"))
    assert measure.crossing(time, lines["v(g0)"], lines["v(gb0)"]) == pytest.approx(0.825)


def test_edge_times_of_hand_made_lines():
    # G0 falls 1.0 to 1.2 ns, GB0 rises 1.1 to 1.5 ns, G7 rises 1.2 to 2.0 ns:
    # half VDD at 1.1, 1.3 and 1.6 ns, so the skew is 0.5 ns
    names = ("v(g0)", "v(gb0)", "v(g7)")
    time, lines = measure.read_wrdata(CASES / "lines_edges.txt", names)
    crossings = [measure.crossing_times(time, lines[name], VDD / 2) for name in names]
    assert crossings == [[pytest.approx(t)] for t in (1.1e-9, 1.3e-9, 1.6e-9)]
    assert measure.edge_skew(time, lines, VDD / 2) == pytest.approx(0.5e-9)


def test_ideal_run_gives_the_hand_values(tmp_path):
    # every fall crosses VDD/2 0.4 ns and every rise 0.55 ns after the input
    # edge, and each pair meets at a quarter of VDD (as in pair_quarter.txt)
    figures = measure.decoder(write_run(tmp_path))
    assert figures["pattern_ok"] == 1
    assert figures["skew_ns"] == pytest.approx(0.15)
    assert figures["crossing_frac"] == pytest.approx(0.25)


# limits

@pytest.mark.parametrize("delay, skew", [(0.86e-9, 1.01), (0.84e-9, 0.99)])
def test_skew_either_side_of_the_limit(tmp_path, delay, skew):
    figures = measure.decoder(write_run(tmp_path, late(31, 32, "v(g7)", delay)))
    assert figures["skew_ns"] == pytest.approx(skew)


@pytest.mark.parametrize("fraction", [0.505, 0.495])
def test_crossing_either_side_of_the_limit(tmp_path, fraction):
    figures = measure.decoder(write_run(tmp_path, crossing_at(0, 63, "v(gb4)", fraction)))
    assert figures["crossing_frac"] == pytest.approx(fraction)


@pytest.mark.parametrize("offset, ok", [(0.11, 0), (0.09, 1)])
def test_line_near_its_rail(tmp_path, offset, ok):
    # at code 63 every G is low and every GB high
    change = {(63, "v(g3)"): offset * VDD, (40, "v(gb4)"): (1 - offset) * VDD}
    assert measure.decoder(write_run(tmp_path, dc_change=change))["pattern_ok"] == ok


@pytest.mark.parametrize("offset, ok", [(0.11, 0), (0.09, 1)])
def test_line_near_its_rail_at_a_hold_end(offset, ok):
    levels = np.array([intended(code, VDD) for code in TRANSIENT_CODES])
    levels[-1, DECODER_LINES.index("v(g9)")] = offset * VDD
    assert measure.pattern_ok(levels, TRANSIENT_CODES, VDD) == ok


def test_pattern_of_a_wrong_code_fails():
    levels = np.array([intended(code, VDD) for code in range(64)])
    assert measure.pattern_ok(levels[::-1], range(64), VDD) == 0


# worst of several

@pytest.mark.parametrize("first, second", [(0.45e-9, 0.75e-9), (0.75e-9, 0.45e-9)])
def test_worst_carry_skew_is_reported(tmp_path, first, second):
    edges = late(7, 8, "v(g7)", first) | late(31, 32, "v(g8)", second)
    assert measure.decoder(write_run(tmp_path, edges))["skew_ns"] == pytest.approx(0.9)


@pytest.mark.parametrize("first, second", [(0.3, 0.4), (0.4, 0.3)])
def test_highest_crossing_is_reported(tmp_path, first, second):
    edges = crossing_at(0, 63, "v(gb2)", first) | crossing_at(63, 0, "v(g5)", second)
    assert measure.decoder(write_run(tmp_path, edges))["crossing_frac"] == pytest.approx(0.4)


def test_skew_counts_only_switching_lines():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    lines = {"v(g0)": np.array([3.3, 3.3, 0.0, 0.0]), "v(gb0)": np.array([0.0, 0.0, 3.3, 3.3])}
    assert measure.edge_skew(time, lines, VDD / 2) == pytest.approx(0.0)
    with pytest.raises(MeasureError, match="does not cross"):
        measure.edge_skew(time, lines | {"v(g1)": np.full(4, 3.3)}, VDD / 2)


def test_pair_that_never_crosses_gives_none():
    time = np.array([0.0, 1e-9])
    assert measure.crossing(time, np.array([3.3, 3.3]), np.array([0.0, 0.1])) is None


# broken inputs

def test_missing_file_fails():
    with pytest.raises(MeasureError, match="cannot read"):
        measure.read_wrdata(CASES / "nokit_absent.txt", ("v(g0)", "v(gb0)"))


@pytest.mark.parametrize("case", ["garbled.txt", "short_row.txt"])
def test_unparsed_line_fails(case):
    with pytest.raises(MeasureError, match=rf"{case}:3: cannot read"):
        measure.read_wrdata(CASES / case, ("v(g0)", "v(gb0)"))


@pytest.mark.parametrize("case, message", [("wrong_columns.txt", "columns"),
                                           ("empty.txt", "empty")])
def test_wrong_header_fails(case, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_wrdata(CASES / case, ("v(g0)", "v(gb0)"))


def _fails(capsys, folder):
    assert measure.main(["decoder", "--dir", str(folder)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    return captured.err


def test_command_prints_the_figures(tmp_path, capsys):
    assert measure.main(["decoder", "--dir", str(write_run(tmp_path))]) == 0
    assert capsys.readouterr().out.split("\n") == [
        "pattern_ok = 1", "skew_ns = 0.15", "crossing_frac = 0.25", ""]


@pytest.mark.parametrize("name", ["decoder_dc.txt", "decoder_tran.txt"])
def test_missing_run_file_fails(tmp_path, capsys, name):
    (write_run(tmp_path) / name).unlink()
    assert "cannot read" in _fails(capsys, tmp_path)


def test_short_dc_file_fails(tmp_path, capsys):
    path = write_run(tmp_path) / "decoder_dc.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    assert "63 codes" in _fails(capsys, tmp_path)


def test_short_transient_file_fails(tmp_path, capsys):
    path = write_run(tmp_path) / "decoder_tran.txt"
    lines = path.read_text().splitlines()
    kept = [line for line in lines[1:] if float(line.split()[0]) <= 34e-9]
    path.write_text("\n".join(lines[:1] + kept) + "\n")
    assert "hold 8 (code 31) lasts" in _fails(capsys, tmp_path)


def test_transient_cut_before_the_last_code_fails(tmp_path, capsys):
    path = write_run(tmp_path) / "decoder_tran.txt"
    lines = path.read_text().splitlines()
    kept = [line for line in lines[1:] if float(line.split()[0]) <= 31e-9]
    path.write_text("\n".join(lines[:1] + kept) + "\n")
    assert "transient holds codes" in _fails(capsys, tmp_path)


def test_garbled_run_line_fails(tmp_path, capsys):
    path = write_run(tmp_path) / "decoder_tran.txt"
    lines = path.read_text().splitlines()
    lines[20] = lines[20].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    assert "decoder_tran.txt:21: cannot read" in _fails(capsys, tmp_path)


def _edit_rows(path, change):
    """Rewrite every data row of PATH through CHANGE (list of floats, row number)."""
    lines = path.read_text().splitlines()
    rows = []
    for number, line in enumerate(lines[1:]):
        values = [float(word) for word in line.split()]
        rows.append(" ".join(f"{value:.12e}" for value in change(values, number)))
    path.write_text("\n".join(lines[:1] + rows) + "\n")


@pytest.mark.parametrize("shift", [0.0, -1e-12])
def test_time_that_does_not_increase_fails(tmp_path, capsys, shift):
    path = write_run(tmp_path) / "decoder_tran.txt"
    times = [float(line.split()[0]) for line in path.read_text().splitlines()[1:]]
    _edit_rows(path, lambda row, number: [times[number - 1] + shift] + row[1:]
               if number == 10 else row)
    assert "time does not increase" in _fails(capsys, tmp_path)


@pytest.mark.parametrize("vdd", [0.0, -3.3])
def test_vdd_at_or_below_zero_fails(tmp_path, capsys, vdd):
    path = write_run(tmp_path) / "decoder_tran.txt"
    _edit_rows(path, lambda row, number: row[:1] + [vdd] + row[2:])
    assert f"VDD of {vdd}" in _fails(capsys, tmp_path)


def _holds_of(tmp_path):
    folder = write_run(tmp_path)
    time, tran = measure.read_wrdata(folder / "decoder_tran.txt",
                                     ("v(vdd)",) + DECODER_INPUTS + DECODER_LINES)
    return time, tran, measure.transient_holds(time, tran, VDD)


def test_no_pair_that_crosses_fails(tmp_path):
    # every G held low and every GB high through the whole transient
    time, tran, found = _holds_of(tmp_path)
    for name in DECODER_LINES:
        tran[name] = np.full(len(time), VDD if name.startswith("v(gb") else 0.0)
    with pytest.raises(MeasureError, match="no complementary pair crosses"):
        measure.highest_crossing(time, tran, found)


def test_every_carry_once_gives_a_skew(tmp_path):
    time, tran, found = _holds_of(tmp_path)
    assert measure.worst_skew(time, tran, found, VDD) == pytest.approx(0.15e-9)


@pytest.mark.parametrize("change", ["drop_last", "drop_first_carry", "repeat"])
def test_wrong_carry_count_fails(tmp_path, change):
    time, tran, found = _holds_of(tmp_path)
    if change == "drop_last":
        found = found[:-1]
    elif change == "drop_first_carry":
        found = found[:3] + found[5:]
    else:
        # 31 to 32 once more after the last hold
        code, first, last = found[-2]
        found = found + [(code, first, last)]
    with pytest.raises(MeasureError, match="carries .* found, expected each of"):
        measure.worst_skew(time, tran, found, VDD)


def test_no_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["decoder"]) == 2
    assert capsys.readouterr().out == ""
