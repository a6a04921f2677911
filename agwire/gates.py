"""Every pass/fail bound of the sign-off checks, each with its reason.

A gate holds one measured number between its limits.  Tests assert through
gates (Gate.check), and tests/test_teeth.py drives every registered gate just
past each of its limits, where it must fail, and just inside, where it must
pass: a bound that cannot fail is not a check.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

GATES: dict[str, "Gate"] = {}

# How far "just past" is: 1 % of the limit (of 1 where the limit is 0).
STEP = 0.01


class GateFailure(AssertionError):
    """A measured figure outside its gate."""


@dataclass(frozen=True)
class Gate:
    name: str
    lo: float | None
    hi: float | None
    why: str

    def passes(self, value: float) -> bool:
        """Within the limits.  A value that is not a finite number never
        passes, whatever the limits: a NaN is an undecided lookup or
        measurement, and -inf would pass a gate that has only an upper limit."""
        v = float(value)
        return (math.isfinite(v) and (self.lo is None or v >= self.lo)
                and (self.hi is None or v <= self.hi))

    def check(self, value: float, what: str = "") -> float:
        if not self.passes(value):
            where = ("not a finite number" if not math.isfinite(float(value))
                     else f"outside [{self.lo}, {self.hi}]")
            raise GateFailure(f"{self.name}: {what + ': ' if what else ''}measured "
                              f"{value:.6g}, {where} ({self.why})")
        return value

    def ratio_misses(self, ours: dict, ref: dict, line, missing, offset: float = 1.0
                     ) -> list[str]:
        """Every key of `ours` whose ours / ref - offset this gate fails, one
        line each, line(key, ours, ref, value); each key is judged on its own
        (a NaN passes no gate).  A key `ref` lacks raises missing(key), the
        caller's error naming it."""
        out = []
        for key, x in ours.items():
            if key not in ref:
                raise missing(key)
            v = x / ref[key] - offset
            if not self.passes(v):
                out.append(f"{line(key, x, ref[key], v)}, past {self.name}")
        return out

    def _step(self, limit: float) -> float:
        return STEP * (abs(limit) if limit else 1.0)

    def just_past(self) -> list[float]:
        out = []
        if self.lo is not None:
            out.append(self.lo - self._step(self.lo))
        if self.hi is not None:
            out.append(self.hi + self._step(self.hi))
        return out

    def just_inside(self) -> list[float]:
        out = []
        for lim, sign in ((self.lo, 1), (self.hi, -1)):
            if lim is None:
                continue
            v = lim + sign * self._step(lim)
            other = self.hi if sign > 0 else self.lo
            # a gate as narrow as its step (an equality) is tested at its limit
            if other is not None and (v - other) * sign > 0:
                v = lim
            out.append(v)
        return out


def gate(name: str, lo: float | None = None, hi: float | None = None, *, why: str) -> Gate:
    if name in GATES:
        raise ValueError(f"gate {name} defined twice")
    if lo is None and hi is None:
        raise ValueError(f"gate {name} has no limit")
    GATES[name] = g = Gate(name, lo, hi, why)
    return g


def symmetric(name: str, half: float, *, why: str) -> Gate:
    """A relative error (ours / reference - 1) within +-half."""
    return gate(name, -half, half, why=why)


# -- characterisation against the kit (tt_025C_1v80) ----------------------------
KIT_MEDIAN_EXTRACTED = gate(
    "kit_median_extracted", hi=0.10,
    why="median |error| of each table of each arc against the kit's, extracted netlist "
        "with sa/sb from the layout, tables made with the linear ramp the kit's header "
        "declares (lib/ramp), at the kit's own index points inside our range "
        "(checks.against_kit): 10 % of each table, held per table so that one edge's "
        "error cannot hide in the other's")
KIT_MEDIAN_SHORT_STRIP = gate(
    "kit_median_short_strip", hi=0.14,
    why="the same median for one class of tables: cell_rise and rise_transition of "
        "cells whose output pull-up pfets sit on a diffusion strip of one or two gates "
        "(lod.Device.strip_gates).  Ordinary hd cells of that class, outside the "
        "product, made by the same method against the same kit, reach 13.9 % (nor2_1 "
        "A rise_transition; inv_1 12.9 %, nand2_1 10.6 %) where those of strips of "
        "three or more stay within 4.3 % (and2_1, clkinv_2, buf_4): "
        "tests/test_lod_class.py measures them.  The class's worst, to the next whole "
        "percent")
PIN_CAP_KIT = symmetric(
    "pin_cap_kit", 0.15,
    why="the netlist's whole-edge input charge over VDD with the kit's declared ramp "
        "at one point (50 ps, 4 fF), against the kit's pin capacitance: across the "
        "grid that charge moves by +-10 % (Miller) and the kit does not say where it "
        "measured")

# -- characterisation against independent ngspice runs (.meas reference deck) --
HELD_OUT = gate(
    "held_out", hi=1.0,
    why="worst |table lookup - reference| / max(5 %, 2 ps) over the held-out points: "
        "the accuracy required of every table lookup; 2 ps is below what a bilinear "
        "table can hold on the fastest edges")
ON_GRID = gate(
    "on_grid", hi=1.0,
    why="worst |table entry - reference| / max(1 %, 0.1 ps) at the table's own index "
        "points (its four corners and its centre): no interpolation between them, so "
        "what remains is the two simulations' numerics (the reference's within 2e-3 of a "
        "run at 10x its steps and reltol 1e-5, agwire.char.reference; the tables' at "
        "reltol 1e-4, agwire.char.tables), each input edge from the operating point "
        "before it in both; measured worst 0.10 of "
        "this bound over every arc, table and corner at those five points "
        "(tests/test_independent.py::test_on_grid_points, reports/cells.md).  A netlist "
        "or measurement fault that moves an entry 1 % fails where the 5 % of a lookup "
        "cannot see it: one of isobufsrc_8's eight pull-down fingers at twice its length "
        "(tests/test_faults.py)")
DENSE_SWEEP = gate(
    "dense_sweep", hi=1.0,
    why="the same bound as the held-out points, at every point of a dense sweep "
        "between the grid lines: the grid must hold it everywhere in its range")
SENSE = gate(
    "sense", hi=0.0,
    why="|Liberty sign - simulated sign|: the sense agrees or not")
TRUTH = gate(
    "truth_table", hi=0.10,
    why="|DC output - the function's rail| / VDD: a CMOS output at DC sits within "
        "microvolts of its rail; anything in between is floating or fighting")
LIMIT_AT_GRID_END = symmetric(
    "limit_at_grid_end", 1e-6,
    why="max_transition and max_capacitance are the grid's own last index, the "
        "characterised range, to the 7 digits written; max_capacitance is written "
        "a float32 step or two above it (at most 3.4e-7) where OpenSTA would "
        "otherwise hold it below a load set to the same number")
MAX_CAP_MEASURED = symmetric(
    "max_capacitance_measured", 0.005,
    why="max_capacitance as written / the limit measured again (agwire.char.limits) - 1: "
        "both are rounded down to 0.1 fF, at most 0.17 % of the smallest limit (60.2 fF); "
        "a limit 5 % over, or the grid's first load written for it, fails")
LIMIT_ROUNDING = gate(
    "max_capacitance_rounding", 0.0, 1.0,
    why="(max_transition - the slowest table transition at the largest slew and "
        "max_capacitance) / that transition's slope in load there / the 0.1 fF step the "
        "measured limit is rounded down by (agwire.char.limits.ROUND_F): the crossing "
        "rounded down lies between 0 and 1 step above the written limit, each library "
        "with its own input edges.  Measured 0.13-0.92 on every output of the committed "
        "libraries at both corners, driver and ramp edges alike "
        "(tests/test_limits.py::test_tables_at_max_capacitance_meet_max_transition); "
        "a limit copied from another corner, or from the other input edges, lands steps "
        "away")
DATASHEET_DIGIT = gate(
    "datasheet_printed_digit", hi=0.5 + 1e-6,
    why="|a datasheet figure as printed - the Liberty file's value read again by other "
        "code (liberty-parser in the file's own units, a bilinear lookup of the test's own "
        "at the stated slew and load)| in units of the figure's last printed digit: a "
        "figure rounded to its digits lies within half of one; the 1e-6 is the two "
        "readings' floating-point order, which moves a value on a half digit by some "
        "1e-10 of a digit (measured worst 0.499 over the 660 figures of the six committed "
        "sheets: rounding, nothing else).  One printed digit off either way fails, and so does rise for "
        "fall, a factor of 2 or min for max wherever it moves a figure by more than half "
        "a digit (tests/test_datasheet.py)")
FILE_SIZE = gate(
    "liberty_file_size", hi=50 * 1024,
    why="one file per cell and corner stays under 50 KB: readable and diffable")

CAP_REF = symmetric(
    "pin_cap_reference", 2e-3,
    why="the same charge, integrated by ngspice's .meas on the reference deck's own "
        "time grid: measured worst 1.2e-3 over every pin at both corners (driver edges, "
        "charge to the input threshold); a swapped rise/fall moves a pin by 3.6-7 %, a "
        "factor of 2 by 50 %")
LEAK_REF = symmetric(
    "leakage_reference", 1e-4,
    why="the same DC equations solved by another analysis (a DC sweep's first point) "
        "and read by ngspice's meas: measured worst 3.6e-7 (meas prints 7 digits); a "
        "swapped state moves a value 2x or more")
LEAK_KIT = gate(
    "leakage_kit", 0.85, 2.0,
    why="cell_leakage_power ours / kit's: measured 1.05-1.63 (per state 0.2-12x, the "
        "subthreshold currents of today's sky130 models against the kit's); the gate "
        "holds that spread and still fails a factor of 2 either way "
        "(2 x 1.05 > 2.0, 0.5 x 1.63 < 0.85)")

# -- internal power --------------------------------------------------------------
POWER_HELD_OUT = gate(
    "power_held_out", hi=1.0,
    why="worst |table lookup - reference| / max(5 %, 0.05 fJ) over the held-out points of "
        "every rise_power and fall_power, output and input pins: the 5 % required of "
        "every table lookup, and a floor where an entry is near zero (a fall_power "
        "crosses zero where the crowbar energy equals 1/2 C V^2).  Measured on 576 points of both corners: worst 3.8 % "
        "where |reference| > 2 fJ, worst 0.027 fJ on the 95 points below; the floor is "
        "twice that, and a factor of 2 still fails at every point over 0.05 fJ")
POWER_KIT_MEDIAN = gate(
    "power_kit_median", hi=0.10,
    why="median of |ours - kit| / max(|kit|, 1/2 C V^2) of each output power table at "
        "tt_025C_1v80, ramp edges, with the kit's input-pin energy of the related pin "
        "added to its output table (checks.power_against_kit, at the kit's own points): "
        "the 10 % of every table against the kit.  A factor of 2 or a half fails every "
        "table (tests/test_power.py::test_kit_gates_catch_a_factor_of_2)")
RO_POWER = symmetric(
    "ro_power", 0.10,
    why="OpenSTA's report_power of the ring (our Liberty and SPEF, every ring pin at two "
        "transitions per predicted period) against VPWR's power in the closed ring in "
        "ngspice: measured +0.3 % (tt_085C_1v60) and +0.9 % (tt_025C_1v80).  The required "
        "10 % holds what moves it: the predicted period is 3 % short of the closed ring's "
        "(power goes as 1/period) and Magic's wire capacitance is 3-14 % above OpenRCX's "
        "on five of seven nets, where the wire is 80 % of the switching power")
POWER_KIT_PIN_MEDIAN = gate(
    "power_kit_pin_median", hi=0.10,
    why="median |ours / kit - 1| of each input pin's power table at tt_025C_1v80: the 10 % "
        "per table that every comparison with the kit is held to (timing tables, output "
        "power tables).  A group past it is left out of the libraries (UNMET.md); "
        "reports/pin_power.md measures the conventions that might explain the kit's "
        "entries.  A factor of 2 or a half fails every table written "
        "(tests/test_power.py::test_kit_gates_catch_a_factor_of_2)")

# -- wires: the three-moment model and its references ---------------------------
WIRE_DELAY = gate(
    "wire_delay", hi=1.0,
    why="|estimate - reference| / max(5 %, 2 ps): the accuracy asked of a wire "
        "delay at 10/50/90 % (agwire.wire.checks.bound)")
NGSPICE_RC = gate(
    "ngspice_rc_exact", hi=1e-3,
    why="ngspice at our settings against the exact eigen solution of an RC tree: "
        "the 0.1 % asked of the reference, 50x tighter than the 5 % it judges")
TWOPOLE_ROOT = gate(
    "twopole_explicit_vs_root", hi=1e-2,
    why="the explicit delay against the exact root of the same two-pole model: "
        "'within a fraction of 1 percent' (An Explicit RC-Circuit Delay Approximation "
        "Based on the First Three Moments of the Impulse Response, Abstract)")
PLAYBACK = gate(
    "twopole_playback", hi=1e-3,
    why="the two-pole model played back in ngspice against its exact root: ngspice "
        "at our settings is within 0.1 % of exact")

# -- the three-cell chain: OpenSTA against ngspice -------------------------------
CHAIN_PATH = symmetric(
    "chain_path", 0.03,
    why="OpenSTA's in->out path delay against ngspice, the chain driven by the "
        "library's own input waveform: 3 %, the project's goal for a path delay against "
        "SPICE (the accuracy required is 10 %)")
CHAIN_STAGE_DELAY = symmetric(
    "chain_stage_delay", 0.03,
    why="each cell's delay (A to Y, 50 %-50 %) in OpenSTA against ngspice in the "
        "chain: the path's 3 %; a wire's few-ps delay is reported, not held to it")
CHAIN_STAGE_SLEW = symmetric(
    "chain_stage_slew", 0.05,
    why="each stage's output slew (at the cell's output pin and at the net's far "
        "end) in OpenSTA against ngspice: the 5 % a slew is held to, against 3 % for "
        "a delay")
CHAIN_CONVERGED = symmetric(
    "chain_reference_converged", 0.005,
    why="the chain's ngspice run against a 4x finer step at 10x tighter reltol: "
        "6x tighter than the 3 % being tested")
INPUT_SLEW = symmetric(
    "chain_input_slew", 0.01,
    why="the chain input's measured 20-80 % time against set_input_transition: "
        "the waveform check's 1 % (crossings sampled at 0.5 ps on a 100 ps slew)")

# -- input waveforms (agwire.char.driver) --------------------------------------------
WAVEFORM_SLEW = symmetric(
    "waveform_slew", 0.01,
    why="a normalized_driver_waveform row applied as a PWL and measured by ngspice's "
        ".meas at the header's slew thresholds, against its index_1 slew: the 1 % a "
        "driver waveform's slew is held to; the table holds both thresholds, so only "
        "printing and sampling remain")

# -- the reference ring oscillator's layout -------------------------------------
RO_DRC = gate(
    "ro_drc_violations", hi=0,
    why="sign-off: Magic drc(full) and KLayout's sky130A_mr.drc (FEOL, BEOL, off-grid, "
        "floating metal) each count no violation on the routed GDS")
RO_FLOW = gate(
    "ro_flow_violations", hi=0,
    why="the flow's own antenna, detailed-route, power-grid, floating-net and "
        "placement reports: no violation")
RO_CAP_EXTRACTORS = symmetric(
    "ro_cap_extractors", 0.15,
    why="each stage net's wire capacitance, OpenRCX (kit nom calibre rules) / Magic - 1: "
        "measured +1.6 to +3.3 % on nets mostly on met1 and -3.0 to -11.9 % on nets "
        "mostly on met2 (n1: 155 um of met2 over 57 met1 rails, where the two models of "
        "crossing and fringe capacitance part most); short nets would differ more (pin "
        "access is a fixed part), ours are 118-200 um.  A factor of 2 or a swapped net fails")

# -- the ring's lap and period ----------------------------------------------------
RO_LAP = symmetric(
    "ro_lap", 0.10,
    why="OpenSTA's rise lap, fall lap and period (our Liberty + the stage-net SPEF) "
        "against ngspice on the same open chain (extracted cells, the same R and C): "
        "the lap accuracy the product is required to give, 10 %")
RO_LAP_GOAL = symmetric(
    "ro_lap_goal", 0.02,
    why="the same figures held to the project's goal, 2 %: measured -0.47 / -0.17 / "
        "-0.33 % at tt_085C_1v60 and -0.22 / -0.02 / -0.13 % at tt_025C_1v80; a ring "
        "cell's table taken from the other corner misses the open chain by 5.4 %, rise "
        "and fall swapped on one ring arc by 19 %")
RO_PERIOD_CLOSED = symmetric(
    "ro_period_closed", 0.05,
    why="OpenSTA's period against the closed ring in ngspice (Magic's flat RC extraction "
        "of the routed layout, sa/sb from it): measured -3.0 % (tt_085C_1v60) and "
        "-3.2 % (tt_025C_1v80).  2.4 points of the -3.0 % are the two extractors' wire "
        "capacitance (Magic's is 3-14 % above OpenRCX's on five of the seven nets): "
        "OpenSTA on the SPEF with each net's C scaled to Magic's gives 4.235 ns against "
        "the ring's 4.262.  5 % holds that, half the required lap accuracy of 10 %")
