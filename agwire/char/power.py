"""Internal energy per edge, in Liberty's convention, from the supply energy
measured in the characterisation's own runs (tables._measure).

The convention, one rule for every edge:

    internal = E_supply - E_load - P_leak * T

- E_supply: the energy every power pin's source delivers (VPWR and VPB, and
  KAPWR where the cell has it: each current times its pin's voltage) over the
  window that holds the edge and its settling, from the start of the input
  edge to the start of the next one (T long).  Energy the cell gives back to
  a supply (current into the source's + terminal, as through the Miller
  capacitance of a rising input) counts negative, and so can an entry.
- E_load: 1/2 C_load V^2 on an edge that switches the output, 0 on an input
  pin's edge that leaves it held.  A timing tool adds exactly that per output
  toggle as switching power (OpenSTA: 1/2 C V^2 per transition), so, edge by
  edge, switching plus internal is the supply's energy: over a rise and a
  fall, C V^2 plus what the cell burns.  A falling output draws almost
  nothing from the supply, so its fall_power is about -1/2 C V^2 plus the
  crowbar energy: negative, as the kit's tables are (read off them: the
  kit's rise and fall entries of a cell sum to its short-circuit energy at
  every load).
- P_leak * T: the static power of the input state after the edge (its
  settled state, dc.operating_points) over the window; the window's length
  is ours, so leakage is not left in the entry.

The load is the table's own index (total_output_net_capacitance): the cell's
own output parasitics are not in it, so charging them is internal.
"""
from __future__ import annotations


def internal(e_supply: float, window: float, leak: float, load: float, vdd: float,
             switching: bool) -> float:
    """Internal energy [J] of one edge (the module's convention)."""
    return e_supply - (0.5 * load * vdd * vdd if switching else 0.0) - leak * window
