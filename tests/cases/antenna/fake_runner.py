import argparse
import os
import sys
from pathlib import Path

parser = argparse.ArgumentParser()
parser.add_argument("--path")
parser.add_argument("--topcell")
parser.add_argument("--run_dir")
args, _ = parser.parse_known_args()
mode = os.environ["FAKE_RUNNER_MODE"]

if mode == "silent":
    sys.exit(0)
if mode == "exit":
    sys.exit(3)

# a clean report of the cell asked for
folder = Path(args.run_dir)
stem = f"{Path(args.path).stem}_{args.topcell}_antenna"
clean = (Path(__file__).parent / "clean.lyrdb").read_text()
(folder / f"{stem}.lyrdb").write_text(clean.replace("gate_wire", args.topcell))
source = "/elsewhere/other.gds" if mode == "other_layout" else args.path
(folder / f"{stem}.log").write_text(f"Starting running IHP-SG13G2 Klayout DRC antenna runset on {source}\n")
sys.exit(2 if mode == "clean_exit" else 0)
