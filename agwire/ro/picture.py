"""A PNG of the routed ring, drawn by KLayout with the kit's layer colours.

The instances of the design (stages, tap, tie) are labelled with their names,
read from the routed DEF.
"""
from __future__ import annotations

import json
import os
import re
import subprocess
from pathlib import Path

from .flow import Layout

SCRIPT = Path(__file__).with_name("picture_klayout.py")
_COMP = re.compile(r"^\s*-\s+(\S+)\s+(\S+)\s+\+\s+(?:PLACED|FIXED|FIRM)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)", re.M)


def placements(def_path: Path, skip=re.compile(r"__(fill|tap|decap)")) -> dict[str, tuple[str, float, float]]:
    """{instance: (cell, x um, y um)} of the logic instances in a DEF."""
    text = def_path.read_text()
    m = re.search(r"UNITS DISTANCE MICRONS (\d+)", text)
    dbu = float(m[1])
    return {n: (c, int(x) / dbu, int(y) / dbu) for n, c, x, y in _COMP.findall(text)
            if not skip.search(c)}


def render(lay: Layout, png: Path, kit_root: Path | None = None) -> Path:
    kit_root = kit_root or Path(os.environ["PDK_ROOT"]) / "sky130A"
    # Ring stages labelled above their cell, the tap and tie below theirs.
    labels = [[n, x, y + 4.0 if re.fullmatch(r"s\d+", n) else y - 10.0]
              for n, (_, x, y) in placements(lay.def_).items()]
    env = {**os.environ, "GDS": str(lay.gds), "PNG": str(png), "LABELS": json.dumps(labels),
           "LYP": str(kit_root / "libs.tech" / "klayout" / "tech" / "sky130A.lyp")}
    r = subprocess.run(["klayout", "-zz", "-r", str(SCRIPT)], env=env, capture_output=True, text=True)
    if r.returncode or not png.is_file():
        raise RuntimeError(f"klayout picture of {lay.gds} failed: {r.stderr.strip()[-300:]}")
    return png
