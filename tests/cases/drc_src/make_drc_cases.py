"""Remake the DRC verdict fixtures tests/cases/drc_one_error.lyrdb and drc_clean.lyrdb.

Draws two tiny GDS files with the KLayout Python module (sky130 met1 is layer 68/20):
  one_error: a single met1 rectangle 0.10 x 2.00 um  -> one m1.1 (min. width 0.14 um) violation
  clean:     a single met1 rectangle 1.00 x 1.00 um  -> no violation
runs the kit's KLayout deck on each (FEOL, BEOL and off-grid checks, as napto.layout.drc()
does) and keeps each report as the deck wrote it: every rule category it ran (with an item or
without: a report that lacks a group's rules is a DRC that did not run), its cells and items.

    PDK_ROOT=/opt/pdk /opt/eda/bin/python tests/cases/drc_src/make_drc_cases.py
"""
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent
CASES = HERE.parent
DECK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"
MET1 = (68, 20)
SHAPES = {"drc_one_error": (0.0, 0.0, 0.10, 2.00), "drc_clean": (0.0, 0.0, 1.00, 1.00)}


def draw(gds: Path, box_um):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    top.shapes(layout.layer(*MET1)).insert(db.DBox(*box_um))
    layout.write(str(gds))


def main():
    with tempfile.TemporaryDirectory() as tmp:
        for name, box in SHAPES.items():
            gds = Path(tmp) / f"{name}.gds"
            rep = Path(tmp) / f"{name}.lyrdb"
            draw(gds, box)
            subprocess.run(["klayout", "-b", "-r", str(DECK), "-rd", f"input={gds}", "-rd", "top_cell=TOP",
                            "-rd", f"report={rep}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1"],
                           check=True, capture_output=True)
            shutil.copyfile(rep, CASES / f"{name}.lyrdb")
            print(name, (CASES / f"{name}.lyrdb").stat().st_size, "bytes")


if __name__ == "__main__":
    sys.exit(main())
