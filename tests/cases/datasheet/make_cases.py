import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from dartile.study import yield_report
from dartile.study.yield_report import Sample

HERE = Path(__file__).resolve().parent
SPEC = HERE / "signoff" / "spec"
UNIT = 5e-6
UNARY = 3
BITS = ("v(d5)", "v(d4)", "v(d3)", "v(d2)", "v(d1)", "v(d0)")

# point: vdd, largest |DNL|, largest |INL|, which sign of DNL is largest,
# the figures of the trimmed report in tests/fixtures/datasheet
DC = {"ss_wcs_vdd_3.0": (3.0, 0.000268884, 0.00215118, -1),
      "tt_vdd_3.3": (3.3, 0.000193025, 0.00125465, +1)}

# point: vdd, load, rising and falling settle time in ns
STEP = {"tt_vdd_3.3": (3.3, 4998.87, 28.3545, 25.2412),
        "ff_wcs_vdd_3.0": (3.0, 5484.76, 34.7453, 27.6577)}


def number(value):
    # 16 digits, because the 10 of an ngspice wrdata file would move DNL in
    # its 5th digit and the measure prints 6
    return f"{value:.16g}"


def write_table(path, names, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" time " + " ".join(names)]
    lines += [" ".join(number(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def bits(code, vdd):
    return [vdd * (code >> (5 - position) & 1) for position in range(6)]


def errors(largest_dnl, largest_inl, sign):
    """INL of every code in LSB: a ramp to LARGEST_INL at code 30, flat to
    code 45 with a dip whose largest step is LARGEST_DNL of SIGN, then down
    to 0 at code 63."""
    inl = [0.0] * 64
    for code in range(31):
        inl[code] = largest_inl * code / 30
    for code in range(31, 46):
        inl[code] = largest_inl
    for code in range(46, 64):
        inl[code] = largest_inl * (63 - code) / 18
    # the smaller steps of the dip come after the largest one for a negative
    # sign and before it for a positive one
    steps = (-1.0, 0.6, 0.4) if sign < 0 else (-0.6, -0.4, 1.0)
    level = largest_inl
    for offset, step in enumerate(steps):
        level += step * largest_dnl
        inl[36 + offset] = level
    return inl


def write_dc(point, vdd, largest_dnl, largest_inl, sign):
    rows = []
    for code, error in enumerate(errors(largest_dnl, largest_inl, sign)):
        current = (code + error) * UNIT
        for time in (code * 1e-6, code * 1e-6 + 0.9e-6):
            rows.append([time, vdd, 1.3, current * 5000, current, -3.3e-4,
                         *bits(code, vdd), UNIT, UNARY])
    write_table(SPEC / "dc" / point / "dc_tran.txt",
                ["v(vdd)", "v(iref)", "v(out)", "i(vrtn)", "i(vsupply)", *BITS,
                 "unit_current", "unary_msbs"], rows)


def write_step(point, vdd, load, rise, fall):
    rows = []
    for index, code in enumerate((0, 7, 8, 31, 32, 63)):
        current = code * UNIT
        for time in (index * 3e-6, index * 3e-6 + 2.9e-6):
            rows.append([time, vdd, 1.4, current * load, current, -3.3e-4,
                         *bits(code, vdd), UNIT, UNARY])
    write_table(SPEC / "step" / point / "step_dc.txt",
                ["v(vdd)", "v(iref)", "v(out)", "i(vrtn)", "i(vsupply)", *BITS,
                 "unit_current", "unary_msbs"], rows)

    # single-pole steps of the time constant that settles to 0.5 LSB of 63
    # in the given time; the carries step the level alone
    level = {code: code * UNIT * load for code in range(64)}
    holds = ((0, 20e-9), (63, 300e-9), (0, 150e-9), (7, 150e-9), (8, 150e-9),
             (31, 150e-9), (32, 150e-9))
    rows, time, before = [], 0.0, None
    for code, hold in holds:
        if before is not None:
            middle = [vdd / 2 if (before ^ code) >> (5 - position) & 1 else value
                      for position, value in enumerate(bits(before, vdd))]
            gate = vdd if code < 32 else 0.0
            rows.append([time + 0.25e-9, vdd, 1.4, level[before], *middle, gate, UNIT, UNARY])
            time += 0.5e-9
        settle = rise if (before, code) == (0, 63) else fall
        tau = settle * 1e-9 / math.log(63 / 0.5)
        start = level[code] if before is None else level[before]
        edge = time - 0.25e-9
        gate = vdd if code < 32 else 0.0
        for offset in [0.0] + [1e-9 * 1.25 ** step for step in range(40)]:
            if offset > hold:
                break
            out = level[code] + (start - level[code]) * math.exp(-(time + offset - edge) / tau)
            rows.append([time + offset, vdd, 1.4, out, *bits(code, vdd), gate, UNIT, UNARY])
        rows.append([time + hold, vdd, 1.4, level[code], *bits(code, vdd), gate, UNIT, UNARY])
        time += hold
        before = code
    write_table(SPEC / "step" / point / "step_tran.txt",
                ["v(vdd)", "v(iref)", "v(out)", *BITS, "v(xdut.g3)", "unit_current",
                 "unary_msbs"], rows)


def write_yield():
    # six samples at each supply, sample 4 at 2.7 V without a post.log
    carries = (0.031, -0.012, 0.004, 0.027, -0.035, 0.018)
    records = []
    for supply, shift in (("3.0", 0.0), ("2.7", 0.001)):
        run = f"ss_wcs_dnl_limit_lsb_0.5_vdd_{supply}"
        for number, carry in enumerate(carries, 1):
            folder = f"{run}_sample_{number}"
            if supply == "2.7" and number == 4:
                records.append(Sample(supply, number, folder, "no post.log"))
                continue
            figures = {"good": 1.0, "dnl_lsb": 0.04 + number / 1000,
                       "inl_lsb": 0.05 - number / 1000, "dnl_7_8": 0.01,
                       "dnl_31_32": carry + shift, "ifs_ua": 312 + number}
            records.append(Sample(supply, number, folder, "", figures))
    summaries = yield_report.summarize(records, 0.0075)
    folder = HERE / "yield"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / yield_report.REPORT_NAME).write_text(
        yield_report.report_text(summaries, 0.0075, "build/yield"))
    yield_report.write_samples(folder / yield_report.SAMPLES_NAME, records, "build/yield")


if __name__ == "__main__":
    for point, values in DC.items():
        write_dc(point, *values)
    for point, values in STEP.items():
        write_step(point, *values)
    write_yield()
