"""Operating points at the kit's own corners: every cell's every input state
reached without ngspice's transient-op fallback and drawing power from its
supplies, or refused in one line that names the cell, the corner and the
state, as the README lists (agwire.char.dc).

CI runs the fixed sample (the case's corner and the two refused pairs);
`make report` every cell at every corner the kit ships.
"""
from __future__ import annotations

import os
import re

import pytest

from agwire import arcs
from agwire.char import dc, spice
from agwire.char.kit import Kit
from conftest import REPO

FULL = bool(os.environ.get("AGWIRE_REPORT"))
# (cell, corner): (state, what refuses it), as the README states them
REFUSED = {
    ("lpflow_isobufsrc_1", "ss_n40C_1v28"): ("!A&SLEEP", "transient op fallback"),
    ("lpflow_isobufsrc_8", "ss_n40C_1v40"): ("!A&!SLEEP", "not a valid operating point"),
}
SAMPLE = [("lpflow_inputiso1p_1", "ff_n40C_1v95"), *REFUSED]
PAIRS = ([(arcs.cell(c).short, k) for k in Kit("sky130A").corners() for c in arcs.CELLS]
         if FULL else SAMPLE)


@pytest.mark.parametrize("cell,corner", PAIRS, ids=[f"{c}-{k}" for c, k in PAIRS])
def test_operating_points_at_a_kit_corner(kit, subckts, cell, corner):
    c = arcs.cell(cell)
    if (cell, corner) in REFUSED:
        when, why = REFUSED[(cell, corner)]
        with pytest.raises(spice.SpiceError) as e:
            dc.operating_points(kit, c, corner, subckts[c.name])
        msg = str(e.value)
        assert msg.startswith(f"{cell} at {corner}, input state {when}: ") and why in msg, msg
        assert "\n" not in msg and "/tmp" not in msg, msg
        return
    st = dc.operating_points(kit, c, corner, subckts[c.name])
    dc.check_function(c, st)
    assert all(s.leakage > 0 for s in st.states)


def test_the_readme_names_every_refused_pair():
    """The README's list of refused cells and corners is this test's."""
    text = " ".join((REPO / "README.md").read_text().split())
    m = re.search(r"refused for the cell: (.*?)\(tests/test_dc_corners\.py", text)
    assert m, "the README lists no refused cells and corners"
    named = set(re.findall(r"`(lpflow_\w+)` at `(\w+)`", m.group(1)))
    assert named == set(REFUSED), named ^ set(REFUSED)
