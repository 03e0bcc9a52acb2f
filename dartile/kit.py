import os
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

KIT = "ihp-sg13g2"
KITS = (KIT,)


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    """A MOS size in um; w is the total width of all fingers."""
    w: float
    l: float
    ng: int = 1

    @property
    def area(self):
        return self.w * self.l

    @property
    def finger(self):
        return self.w / self.ng

    def spice(self):
        return f"w={self.w:g}u l={self.l:g}u ng={self.ng}"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise KitError(f"kit {KIT} not found under {root}")
    return path


def model_dir():
    return pdk_root() / "libs.tech" / "ngspice" / "models"


def osdi_dir():
    return pdk_root() / "libs.tech" / "ngspice" / "osdi"


def mismatch_lib():
    return model_dir() / "sg13g2_moshv_mismatch.lib"


# spice runs

SPICEINIT = """set num_threads=1
set ngbehavior=hsa
osdi '{osdi}/psp103.osdi'
osdi '{osdi}/psp103_nqs.osdi'
osdi '{osdi}/r3_cmc.osdi'
"""


def log_failures(log, stepping=False):
    """Lines of an ngspice log that void the run. With STEPPING, a singular
    matrix warning is passed over when a gmin or source stepping that
    started before it is reported completed after it."""
    bad, pending = [], []
    for line in log.splitlines():
        lower = line.lower()
        if lower.startswith(("error", "fatal")) or "failed!" in line:
            bad.append(line)
        elif "singular matrix" in lower:
            (pending if stepping else bad).append(line)
        elif "stepping completed" in lower:
            pending = []
    return bad + pending


def run_ngspice(deck, folder, stepping=False):
    """Run one deck in its own folder and return the log text.

    The deck must end with an .end line and write what it needs with
    print or wrdata. A non-zero exit or an error line in the log raises,
    and so does a singular matrix, unless STEPPING lets log_failures()
    pass it.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("ngspice") is None:
        raise KitError("ngspice is not on PATH")
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=osdi_dir()))
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
    result = subprocess.run(
        ["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
        capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    bad = log_failures(log, stepping)
    if result.returncode != 0 or bad:
        sys.stderr.write(log[-3000:])
        raise KitError(f"ngspice failed in {folder}: "
                       f"{bad[0] if bad else 'exit ' + str(result.returncode)}")
    return log


def read_wrdata(path, columns):
    """Scale and named columns of a wrdata file written with wr_vecnames and
    wr_singlescale; the header must name COLUMNS after the scale, in order."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise KitError(f"cannot read {path} ({error.strerror or error})") from None
    if not lines:
        raise KitError(f"{path}: empty file")
    header = lines[0].split()
    if [name.lower() for name in header[1:]] != [name.lower() for name in columns]:
        raise KitError(f"{path}: unexpected columns {header[1:]}, expected {list(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != len(header) or not all(np.isfinite(values)):
            raise KitError(f"{path}:{number}: cannot read the line {line.strip()!r}")
        rows.append(values)
    if not rows:
        raise KitError(f"{path}: no data rows")
    data = np.array(rows)
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(columns)}


# layout

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "nBuLay": (32, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "Via3": (49, 0),
    "Metal4": (50, 0),
}

# rules the primitives draw to, in um
RULES = {
    "grid": 0.005,
    "cont": 0.16,
    "cont_space": 0.18,
    "poly_enclose_cont": 0.07,
    "cont_poly_to_activ": 0.14,
    "poly_to_activ": 0.07,
    "m1_enclose_cont": 0.05,
    "m1_width": 0.16,
    "m1_space": 0.22,
    "m1_area": 0.09,
    "via1": 0.19,
    "m1_enclose_via1": 0.05,
    "m2_enclose_via1": 0.05,
    "m2_width": 0.20,
    "m2_space": 0.24,
    "m2_area": 0.144,
    "nwell_enclose_activ_tgo": 0.62,
    "tap_width": 1.0,
    "via2": 0.19,
    "via3": 0.19,
}

_pcells_loaded = False


def load_pcells():
    """Register the kit's SG13_dev PCell library with klayout.db."""
    global _pcells_loaded
    if _pcells_loaded:
        return
    python = pdk_root() / "libs.tech" / "klayout" / "python"
    for path in (python / "pycell4klayout-api" / "source" / "python", python):
        if not path.is_dir():
            raise KitError(f"PCell library path missing: {path}")
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))

    # the kit writes each preprocessed module to a fixed name in the temporary
    # folder and removes it after import, so concurrent builds need one each
    shared = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="dartile-pcells-") as own:
        tempfile.tempdir = own
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        finally:
            tempfile.tempdir = shared
    _pcells_loaded = True


def pcell(layout, name, **params):
    """A static cell of the kit's PCell NAME; parameters as strings such as '2u'."""
    load_pcells()
    cell = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    if cell is None:
        raise KitError(f"SG13_dev has no PCell {name}")
    return cell


def um(value):
    """A length in um as a PCell parameter string on the 10 nm grid."""
    nm = round(value * 1000)
    if nm % 10:
        raise KitError(f"{value} um is off the 10 nm grid")
    return f"{nm / 1000:g}u"
