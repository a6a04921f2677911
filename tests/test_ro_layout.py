"""The routed ring is the netlist the spec describes, unchanged by the flow.

Bounds are exact: the flow must not resize, buffer, rename or reconnect any
instance of the ring (ro/dont_touch.tcl), and every kapwr cell's KAPWR must be
on the spec's kapwr_net in the power-aware netlist that LVS compares.
"""
from __future__ import annotations

import struct

from agwire.ro import design, picture, spec as ro_spec


def _connected(insts):
    return {n: (c, {p: net for p, net in pins.items() if net}) for n, (c, pins) in insts.items()}


def test_flow_keeps_the_netlist(ro_layout):
    want = design.instances(design.netlist_path(ro_spec.load()).read_text())
    got = design.instances((ro_layout.results / "6_final.v").read_text())
    assert _connected(got) == _connected(want)


def test_kapwr_is_on_the_spec_net(ro_layout):
    spec = ro_spec.load()
    insts = design.instances(ro_layout.pwr_verilog.read_text())
    kap = {n: pins["KAPWR"] for n, (_, pins) in insts.items() if "KAPWR" in pins}
    # The spec's kapwr cells: clkinvkapwr_2 x3 and clkbufkapwr_4 in the ring.
    assert len(kap) == sum("kapwr" in st.cell.short for st in ro_spec.stages(spec)) == 4
    assert set(kap.values()) == {spec["design"]["kapwr_net"]}


def test_picture_is_drawn(ro_layout, tmp_path, figures):
    """KLayout draws the routed GDS: a 1000 x 1000 PNG with every instance
    labelled (the picture of reports/ro_layout.md)."""
    png = picture.render(ro_layout, tmp_path / "ro.png")
    figures["ro_picture"] = png
    head = png.read_bytes()[:24]
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    assert struct.unpack(">II", head[16:24]) == (1000, 1000)
    assert set(picture.placements(ro_layout.def_)) == set(design.instances(
        design.netlist_path(ro_spec.load()).read_text()))
