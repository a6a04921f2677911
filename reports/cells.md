# The six lpflow cells

Figures measured by `make report` (the test run, written with AGWIRE_REPORT=reports).
Wire figures: [wire.md](wire.md); chain and OpenSTA: [chain.md](chain.md); internal power: [power.md](power.md).
Figures not yet met are listed in [UNMET.md](../UNMET.md).

## Timing arcs

Kit medians: median |error| per table against the kit's tt_025C_1v80 tables (cell_rise / cell_fall / rise_transition / fall_transition, %), at the kit's own index points inside our grid's range, our table read there by the tool's bilinear lookup (the method's measured reason: the section below).  Gated, like for like: the tables made with the linear ramp the kit's header declares (lib/ramp), extracted netlist with sa/sb from the layout; gate 10.0 % per table, 14.0 % for the rise tables of cells whose output pull-up sits on a diffusion strip of one or two gates (marked *; the control cells below give the reason).  Beside it: the same without sa/sb (`python -m agwire.char.lod_effect`), the library the project ships (driver-waveform edges) and its difference from the ramp's (points), and the plain netlist (ramp edges; information, not a gate: no library is written from it by default; the fixed sample in `make test`, every cell in `make report`).  Held-out and dense: worst |table lookup - reference deck| / max(5 %, 2 ps), per corner (tt_085C_1v60 / tt_025C_1v80), the reference driven by the waveform read from the file under test; at most 1 passes.  On-grid: worst |table entry - reference deck| / max(1 %, 0.1 ps) at the table's own four corners and centre (no interpolation between them).

| cell | arc | ramp, sa/sb (gated) | ramp, no sa/sb | driver (shipped) | driver - ramp | plain | held-out worst / bound | dense-sweep worst / bound | on-grid worst / bound |
|---|---|---|---|---|---|---|---|---|---|
| lpflow_inputiso0p_1 * | A->X | 1.9 / 3.0 / 7.5 / 1.2 | 5.5 / 0.9 / 17.2 / 3.1 | 3.3 / 5.6 / 7.5 / 1.9 | +1.4 / +2.7 / +0.0 / +0.6 | 17.8 / 14.7 / 16.0 / 17.6 | 0.10 / 0.11 | 0.18 / 0.21 | 0.01 / 0.02 |
| lpflow_inputiso0p_1 * | SLEEP->X | 6.2 / 1.0 / 7.7 / 0.8 | 11.7 / 3.2 / 18.1 / 2.7 | 8.3 / 2.0 / 7.7 / 0.9 | +2.1 / +1.0 / +0.1 / +0.0 | 16.6 / 33.6 / 17.0 / 22.0 | 0.10 / 0.11 | 0.10 / 0.10 | 0.02 / 0.03 |
| lpflow_inputiso1p_1 * | A->X | 1.6 / 7.2 / 6.3 / 4.2 | 4.8 / 9.6 / 16.2 / 4.0 | 2.9 / 10.8 / 6.3 / 5.8 | +1.2 / +3.6 / +0.0 / +1.7 | 18.6 / 11.8 / 13.0 / 17.3 | 0.13 / 0.14 | 0.14 / 0.18 | 0.01 / 0.02 |
| lpflow_inputiso1p_1 * | SLEEP->X | 1.3 / 6.6 / 6.4 / 4.4 | 4.9 / 6.9 / 16.5 / 3.7 | 3.5 / 7.4 / 6.4 / 5.5 | +2.3 / +0.8 / +0.0 / +1.1 | 16.3 / 14.0 / 14.0 / 17.3 | 0.12 / 0.14 | 0.14 / 0.18 | 0.01 / 0.01 |
| lpflow_isobufsrc_1 * | A->X | 4.4 / 4.8 / 11.0 / 2.6 | 9.2 / 7.3 / 19.3 / 2.2 | 5.9 / 7.6 / 10.9 / 3.5 | +1.5 / +2.8 / -0.1 / +0.9 | 14.7 / 11.9 / 13.7 / 18.1 | 0.09 / 0.11 | 0.12 / 0.13 | 0.04 / 0.10 |
| lpflow_isobufsrc_1 * | SLEEP->X | 4.9 / 4.3 / 10.3 / 3.0 | 13.2 / 1.0 / 18.7 / 1.8 | 8.0 / 9.3 / 11.0 / 5.0 | +3.1 / +5.0 / +0.7 / +2.0 | 8.0 / 10.5 / 11.9 / 8.6 | 0.22 / 0.29 | 0.24 / 0.30 | 0.03 / 0.07 |
| lpflow_isobufsrc_8 | A->X | 2.9 / 4.3 / 2.5 / 4.0 | 1.8 / 11.8 / 3.1 / 5.5 | 4.7 / 7.5 / 2.8 / 3.7 | +1.7 / +3.2 / +0.3 / -0.3 | 24.2 / 9.0 / 30.1 / 31.8 | 0.07 / 0.09 | 0.10 / 0.12 | 0.02 / 0.03 |
| lpflow_isobufsrc_8 | SLEEP->X | 1.2 / 2.5 / 1.8 / 4.4 | 3.2 / 2.6 / 2.8 / 4.3 | 2.7 / 8.6 / 3.7 / 4.8 | +1.5 / +6.1 / +1.9 / +0.4 | 25.2 / 19.9 / 26.9 / 18.9 | 0.31 / 0.37 | 0.47 / 0.68 | 0.04 / 0.02 |
| lpflow_clkbufkapwr_4 | A->X | 4.6 / 1.5 / 7.1 / 4.6 | 6.1 / 4.4 / 6.3 / 5.8 | 4.2 / 2.5 / 7.0 / 5.3 | -0.3 / +1.0 / -0.1 / +0.8 | 20.2 / 8.5 / 15.9 / 14.6 | 0.11 / 0.14 | 0.18 / 0.21 | 0.01 / 0.01 |
| lpflow_clkinvkapwr_2 | A->Y | 2.1 / 3.5 / 1.9 / 3.0 | 4.0 / 6.6 / 3.2 / 4.2 | 2.2 / 3.8 / 3.6 / 4.4 | +0.2 / +0.3 / +1.7 / +1.3 | 4.2 / 14.3 / 4.9 / 10.6 | 0.32 / 0.36 | 0.35 / 0.42 | 0.02 / 0.05 |

Each gated table compared at 42 to 49 of the kit's 49 index points (those inside our grid's range; at least 50 % or the comparison fails).

Dense sweep: the reference deck at the centre of every grid cell but those on a point of the 17 x 17 sweep that chose the breakpoints (84 points per arc and corner; tests/test_independent.py).  Worst bilinear error over every arc: 0.68 of max(5 %, 2 ps), lpflow_isobufsrc_8 SLEEP->X at tt_025C_1v80.

On-grid: the reference deck at each table's four corners and centre against the table's own entries (tests/test_independent.py::test_on_grid_points).  Worst over every arc, table and corner: 0.10 of max(1 %, 0.1 ps), lpflow_isobufsrc_1 A->X at tt_025C_1v80.

## The kit comparison's method, measured

Each arc simulated directly at the kit's own index points inside our range with its declared ramp (tt_025C_1v80; no table of ours between), and its median |error| against the kit set beside the two ways to compare tables: ours read at the kit's points (kept) and the kit's read at our grid points (tests/test_against_kit.py::test_kit_method_is_the_nearer_to_direct_simulation; 40 tables).  |method - direct|, median / worst, points: kept 0.05 / 0.81, other 0.54 / 8.21.

| cell | arc | table | direct | ours at the kit's points | kit's at our points |
|---|---|---|---|---|---|
| lpflow_inputiso0p_1 | A->X | cell_rise | 2.0 | 1.9 | 4.0 |
| lpflow_inputiso0p_1 | A->X | cell_fall | 3.0 | 3.0 | 3.4 |
| lpflow_inputiso0p_1 | A->X | rise_transition | 7.4 | 7.5 | 7.3 |
| lpflow_inputiso0p_1 | A->X | fall_transition | 1.2 | 1.2 | 1.1 |
| lpflow_inputiso0p_1 | SLEEP->X | cell_rise | 6.3 | 6.2 | 6.7 |
| lpflow_inputiso0p_1 | SLEEP->X | cell_fall | 1.0 | 1.0 | 1.0 |
| lpflow_inputiso0p_1 | SLEEP->X | rise_transition | 7.6 | 7.7 | 7.6 |
| lpflow_inputiso0p_1 | SLEEP->X | fall_transition | 1.0 | 0.8 | 1.0 |
| lpflow_inputiso1p_1 | A->X | cell_rise | 1.3 | 1.6 | 2.4 |
| lpflow_inputiso1p_1 | A->X | cell_fall | 7.3 | 7.2 | 7.7 |
| lpflow_inputiso1p_1 | A->X | rise_transition | 6.3 | 6.3 | 6.0 |
| lpflow_inputiso1p_1 | A->X | fall_transition | 4.5 | 4.2 | 2.4 |
| lpflow_inputiso1p_1 | SLEEP->X | cell_rise | 1.5 | 1.3 | 3.6 |
| lpflow_inputiso1p_1 | SLEEP->X | cell_fall | 6.7 | 6.6 | 5.7 |
| lpflow_inputiso1p_1 | SLEEP->X | rise_transition | 6.4 | 6.4 | 6.2 |
| lpflow_inputiso1p_1 | SLEEP->X | fall_transition | 4.4 | 4.4 | 2.7 |
| lpflow_isobufsrc_1 | A->X | cell_rise | 4.4 | 4.4 | 5.9 |
| lpflow_isobufsrc_1 | A->X | cell_fall | 4.8 | 4.8 | 5.1 |
| lpflow_isobufsrc_1 | A->X | rise_transition | 10.9 | 11.0 | 10.2 |
| lpflow_isobufsrc_1 | A->X | fall_transition | 2.6 | 2.6 | 1.4 |
| lpflow_isobufsrc_1 | SLEEP->X | cell_rise | 4.9 | 4.9 | 5.6 |
| lpflow_isobufsrc_1 | SLEEP->X | cell_fall | 4.7 | 4.3 | 8.0 |
| lpflow_isobufsrc_1 | SLEEP->X | rise_transition | 10.2 | 10.3 | 9.3 |
| lpflow_isobufsrc_1 | SLEEP->X | fall_transition | 3.1 | 3.0 | 3.4 |
| lpflow_isobufsrc_8 | A->X | cell_rise | 3.0 | 2.9 | 3.5 |
| lpflow_isobufsrc_8 | A->X | cell_fall | 4.3 | 4.3 | 5.4 |
| lpflow_isobufsrc_8 | A->X | rise_transition | 2.5 | 2.5 | 1.2 |
| lpflow_isobufsrc_8 | A->X | fall_transition | 4.0 | 4.0 | 2.4 |
| lpflow_isobufsrc_8 | SLEEP->X | cell_rise | 1.0 | 1.2 | 1.5 |
| lpflow_isobufsrc_8 | SLEEP->X | cell_fall | 3.3 | 2.5 | 11.5 |
| lpflow_isobufsrc_8 | SLEEP->X | rise_transition | 2.3 | 1.8 | 1.9 |
| lpflow_isobufsrc_8 | SLEEP->X | fall_transition | 4.4 | 4.4 | 4.2 |
| lpflow_clkbufkapwr_4 | A->X | cell_rise | 4.4 | 4.6 | 4.0 |
| lpflow_clkbufkapwr_4 | A->X | cell_fall | 1.5 | 1.5 | 1.6 |
| lpflow_clkbufkapwr_4 | A->X | rise_transition | 7.4 | 7.1 | 8.8 |
| lpflow_clkbufkapwr_4 | A->X | fall_transition | 4.7 | 4.6 | 5.0 |
| lpflow_clkinvkapwr_2 | A->Y | cell_rise | 1.8 | 2.1 | 2.4 |
| lpflow_clkinvkapwr_2 | A->Y | cell_fall | 3.1 | 3.5 | 2.3 |
| lpflow_clkinvkapwr_2 | A->Y | rise_transition | 1.9 | 1.9 | 2.0 |
| lpflow_clkinvkapwr_2 | A->Y | fall_transition | 2.7 | 3.0 | 4.1 |

## Left out of the libraries

Groups whose model missed its gate against the kit, by the kit corner that judged them: a miss at the validation corner is left out of every library made from the same netlist and method, a miss at another kit corner out of the libraries that corner stands in for (`lib/left_out.json`, written by `make lib`; listed on UNMET.md).

- lpflow_inputiso1p_1 internal_power of A: rise_power 10.9 % against the kit at tt_025C_1v80 (gate 10 %)
- lpflow_inputiso1p_1 internal_power of A: rise_power 12.5 % against the kit at tt_100C_1v80 (gate 10 %)
- lpflow_isobufsrc_1 internal_power of SLEEP: rise_power 12.1 % against the kit at tt_025C_1v80 (gate 10 %)
- lpflow_isobufsrc_1 internal_power of SLEEP: fall_power 12.0 % against the kit at tt_025C_1v80 (gate 10 %)
- lpflow_isobufsrc_1 internal_power of SLEEP: rise_power 11.4 % against the kit at tt_100C_1v80 (gate 10 %)
- lpflow_isobufsrc_1 internal_power of SLEEP: fall_power 11.3 % against the kit at tt_100C_1v80 (gate 10 %)
- lpflow_isobufsrc_8 internal_power of A: rise_power 23.8 % against the kit at tt_025C_1v80 (gate 10 %)
- lpflow_isobufsrc_8 internal_power of SLEEP: rise_power 29.9 % against the kit at tt_025C_1v80 (gate 10 %)
- lpflow_isobufsrc_8 internal_power of SLEEP: fall_power 15.6 % against the kit at tt_025C_1v80 (gate 10 %)
- lpflow_isobufsrc_8 internal_power of A: rise_power 18.2 % against the kit at tt_100C_1v80 (gate 10 %)
- lpflow_isobufsrc_8 internal_power of SLEEP: rise_power 31.0 % against the kit at tt_100C_1v80 (gate 10 %)
- lpflow_isobufsrc_8 internal_power of SLEEP: fall_power 20.4 % against the kit at tt_100C_1v80 (gate 10 %)

## Made at the kit's own ss and ff corners

`python -m agwire lib --corner K --input ramp` on every cell, each held to the kit's tables at K like for like (tests/test_kit_corners.py).  Groups left out there, each past its gate:

- ff_n40C_1v95: 9 of 10 timing arcs and 3 internal_power groups left out
  - lpflow_clkinvkapwr_2 timing of Y related A: rise_transition 10.2 % against the kit at ff_n40C_1v95 (gate 10 %)
  - lpflow_inputiso0p_1 timing of X related A: cell_rise 22.7 % against the kit at ff_n40C_1v95 (gate 14 %)
  - lpflow_inputiso0p_1 timing of X related A: cell_fall 10.1 % against the kit at ff_n40C_1v95 (gate 10 %)
  - lpflow_inputiso0p_1 timing of X related A: rise_transition 26.3 % against the kit at ff_n40C_1v95 (gate 14 %)
  - lpflow_inputiso0p_1 timing of X related SLEEP: cell_rise 16.8 % against the kit at ff_n40C_1v95 (gate 14 %)
  - lpflow_inputiso0p_1 timing of X related SLEEP: cell_fall 10.4 % against the kit at ff_n40C_1v95 (gate 10 %)
  - lpflow_inputiso0p_1 timing of X related SLEEP: rise_transition 26.6 % against the kit at ff_n40C_1v95 (gate 14 %)
  - lpflow_inputiso1p_1 timing of X related A: cell_rise 21.0 % against the kit at ff_n40C_1v95 (gate 14 %)
  - lpflow_inputiso1p_1 timing of X related A: cell_fall 17.4 % against the kit at ff_n40C_1v95 (gate 10 %)
  - lpflow_inputiso1p_1 timing of X related A: rise_transition 25.6 % against the kit at ff_n40C_1v95 (gate 14 %)
  - lpflow_inputiso1p_1 timing of X related SLEEP: cell_rise 22.3 % against the kit at ff_n40C_1v95 (gate 14 %)
  - lpflow_inputiso1p_1 timing of X related SLEEP: cell_fall 15.4 % against the kit at ff_n40C_1v95 (gate 10 %)
  - lpflow_inputiso1p_1 timing of X related SLEEP: rise_transition 25.7 % against the kit at ff_n40C_1v95 (gate 14 %)
  - lpflow_isobufsrc_1 timing of X related A: cell_rise 22.9 % against the kit at ff_n40C_1v95 (gate 14 %)
  - lpflow_isobufsrc_1 timing of X related A: cell_fall 12.5 % against the kit at ff_n40C_1v95 (gate 10 %)
  - lpflow_isobufsrc_1 timing of X related A: rise_transition 27.9 % against the kit at ff_n40C_1v95 (gate 14 %)
  - lpflow_isobufsrc_1 timing of X related SLEEP: cell_rise 16.1 % against the kit at ff_n40C_1v95 (gate 14 %)
  - lpflow_isobufsrc_1 timing of X related SLEEP: cell_fall 19.3 % against the kit at ff_n40C_1v95 (gate 10 %)
  - lpflow_isobufsrc_1 timing of X related SLEEP: rise_transition 26.9 % against the kit at ff_n40C_1v95 (gate 14 %)
  - lpflow_isobufsrc_1 internal_power of A: rise_power 16.7 % against the kit at ff_n40C_1v95 (gate 10 %)
  - lpflow_isobufsrc_8 timing of X related A: cell_rise 15.3 % against the kit at ff_n40C_1v95 (gate 10 %)
  - lpflow_isobufsrc_8 timing of X related A: cell_fall 16.2 % against the kit at ff_n40C_1v95 (gate 10 %)
  - lpflow_isobufsrc_8 timing of X related A: rise_transition 14.9 % against the kit at ff_n40C_1v95 (gate 10 %)
  - lpflow_isobufsrc_8 timing of X related SLEEP: cell_fall 33.5 % against the kit at ff_n40C_1v95 (gate 10 %)
  - lpflow_isobufsrc_8 timing of X related SLEEP: rise_transition 13.6 % against the kit at ff_n40C_1v95 (gate 10 %)
  - lpflow_isobufsrc_8 internal_power of A: rise_power 22.8 % against the kit at ff_n40C_1v95 (gate 10 %)
  - lpflow_isobufsrc_8 internal_power of A: fall_power 12.1 % against the kit at ff_n40C_1v95 (gate 10 %)
  - lpflow_isobufsrc_8 internal_power of SLEEP: rise_power 26.0 % against the kit at ff_n40C_1v95 (gate 10 %)
  - lpflow_isobufsrc_8 internal_power of SLEEP: fall_power 27.4 % against the kit at ff_n40C_1v95 (gate 10 %)
- ss_n40C_1v60: 9 of 10 timing arcs and 5 internal_power groups left out
  - lpflow_clkbufkapwr_4 timing of X related A: cell_rise 13.5 % against the kit at ss_n40C_1v60 (gate 10 %)
  - lpflow_clkbufkapwr_4 timing of X related A: cell_fall 12.9 % against the kit at ss_n40C_1v60 (gate 10 %)
  - lpflow_clkbufkapwr_4 timing of X related A: rise_transition 18.5 % against the kit at ss_n40C_1v60 (gate 10 %)
  - lpflow_clkinvkapwr_2 timing of Y related A: cell_rise 12.4 % against the kit at ss_n40C_1v60 (gate 10 %)
  - lpflow_clkinvkapwr_2 timing of Y related A: rise_transition 15.4 % against the kit at ss_n40C_1v60 (gate 10 %)
  - lpflow_inputiso0p_1 timing of X related A: cell_fall 15.6 % against the kit at ss_n40C_1v60 (gate 10 %)
  - lpflow_inputiso0p_1 timing of X related A: fall_transition 14.4 % against the kit at ss_n40C_1v60 (gate 10 %)
  - lpflow_inputiso0p_1 timing of X related SLEEP: cell_fall 16.7 % against the kit at ss_n40C_1v60 (gate 10 %)
  - lpflow_inputiso0p_1 timing of X related SLEEP: fall_transition 15.0 % against the kit at ss_n40C_1v60 (gate 10 %)
  - lpflow_inputiso1p_1 timing of X related A: cell_fall 14.3 % against the kit at ss_n40C_1v60 (gate 10 %)
  - lpflow_inputiso1p_1 timing of X related A: fall_transition 12.8 % against the kit at ss_n40C_1v60 (gate 10 %)
  - lpflow_inputiso1p_1 timing of X related SLEEP: cell_fall 14.2 % against the kit at ss_n40C_1v60 (gate 10 %)
  - lpflow_inputiso1p_1 timing of X related SLEEP: fall_transition 12.8 % against the kit at ss_n40C_1v60 (gate 10 %)
  - lpflow_inputiso1p_1 internal_power of A: rise_power 12.9 % against the kit at ss_n40C_1v60 (gate 10 %)
  - lpflow_isobufsrc_1 timing of X related A: cell_fall 14.5 % against the kit at ss_n40C_1v60 (gate 10 %)
  - lpflow_isobufsrc_1 timing of X related A: fall_transition 12.3 % against the kit at ss_n40C_1v60 (gate 10 %)
  - lpflow_isobufsrc_1 internal_power of SLEEP: rise_power 17.3 % against the kit at ss_n40C_1v60 (gate 10 %)
  - lpflow_isobufsrc_1 internal_power of SLEEP: fall_power 17.3 % against the kit at ss_n40C_1v60 (gate 10 %)
  - lpflow_isobufsrc_8 timing of X related A: cell_rise 13.0 % against the kit at ss_n40C_1v60 (gate 10 %)
  - lpflow_isobufsrc_8 timing of X related A: cell_fall 12.5 % against the kit at ss_n40C_1v60 (gate 10 %)
  - lpflow_isobufsrc_8 timing of X related A: rise_transition 11.7 % against the kit at ss_n40C_1v60 (gate 10 %)
  - lpflow_isobufsrc_8 timing of X related A: fall_transition 12.3 % against the kit at ss_n40C_1v60 (gate 10 %)
  - lpflow_isobufsrc_8 timing of X related SLEEP: cell_rise 13.9 % against the kit at ss_n40C_1v60 (gate 10 %)
  - lpflow_isobufsrc_8 timing of X related SLEEP: cell_fall 11.1 % against the kit at ss_n40C_1v60 (gate 10 %)
  - lpflow_isobufsrc_8 timing of X related SLEEP: rise_transition 10.5 % against the kit at ss_n40C_1v60 (gate 10 %)
  - lpflow_isobufsrc_8 internal_power of X related SLEEP: fall_power 12.0 % against the kit at ss_n40C_1v60 (gate 10 %)
  - lpflow_isobufsrc_8 internal_power of A: rise_power 29.3 % against the kit at ss_n40C_1v60 (gate 10 %)
  - lpflow_isobufsrc_8 internal_power of SLEEP: rise_power 31.6 % against the kit at ss_n40C_1v60 (gate 10 %)

## Control cells: length of diffusion by structure

Ordinary hd cells outside the product, extracted with sa/sb from their layouts as the product cells are, simulated at every point of the kit's own tables with its declared ramp (tt_025C_1v80) and compared there (tests/test_lod_class.py). Median |error| per table, %.  Class *: output pull-up pfets on a diffusion strip of one or two gates.

| cell | arc | class | with sa/sb | without sa/sb |
|---|---|---|---|---|
| inv_1 | A->Y | * | 9.2 / 2.7 / 12.9 / 1.8 | 25.8 / 3.9 / 29.6 / 3.2 |
| nor2_1 | A->Y | * | 8.2 / 4.4 / 13.8 / 2.7 | 20.2 / 1.6 / 24.5 / 0.3 |
| nor2_1 | B->Y | * | 10.7 / 4.4 / 13.5 / 3.3 | 23.0 / 0.5 / 24.4 / 1.0 |
| nand2_1 | A->Y | * | 7.8 / 11.0 / 9.7 / 10.6 | 18.0 / 5.8 / 19.4 / 7.0 |
| nand2_1 | B->Y | * | 7.4 / 9.5 / 10.6 / 10.6 | 17.6 / 3.5 / 20.7 / 6.6 |
| and2_1 | A->X |  | 1.7 / 2.9 / 4.3 / 0.9 | 4.7 / 4.4 / 11.4 / 2.9 |
| and2_1 | B->X |  | 1.1 / 2.5 / 4.3 / 1.2 | 3.5 / 2.4 / 11.4 / 3.2 |
| clkinv_2 | A->Y |  | 2.6 / 2.7 / 2.8 / 4.0 | 3.5 / 6.3 / 2.5 / 4.0 |
| buf_4 | A->X |  | 2.1 / 1.8 / 2.8 / 3.4 | 1.5 / 6.1 / 1.2 / 4.7 |

## Input pin capacitance

Ours (Liberty): the charge into the pin up to the input threshold, over the swing to it, with the driver edge at 50 ps and 4 fF (what its driver's delay sees), against the reference deck's .meas charge integral at both corners (gate +-0.2 %).  Against the kit at tt_025C_1v80, like for like: the whole-edge charge over VDD with the kit's declared ramp (gate +-15.0 %).

| cell | pin | rise: Liberty / whole edge / kit [fF] | fall: Liberty / whole edge / kit [fF] | whole edge vs kit (rise, fall) | Liberty vs reference, worst |
|---|---|---|---|---|---|
| lpflow_inputiso0p_1 | A | 1.507 / 1.663 / 1.710 | 1.504 / 1.533 / 1.572 | -2.7%, -2.5% | 0.070 % |
| lpflow_inputiso0p_1 | SLEEP | 1.384 / 1.644 / 1.620 | 1.396 / 1.448 / 1.496 | +1.5%, -3.2% | 0.070 % |
| lpflow_inputiso1p_1 | A | 1.307 / 1.462 / 1.547 | 1.313 / 1.269 / 1.372 | -5.5%, -7.5% | 0.071 % |
| lpflow_inputiso1p_1 | SLEEP | 1.305 / 1.438 / 1.543 | 1.287 / 1.311 / 1.399 | -6.8%, -6.3% | 0.070 % |
| lpflow_isobufsrc_1 | A | 1.333 / 1.467 / 1.546 | 1.322 / 1.348 / 1.434 | -5.1%, -6.0% | 0.114 % |
| lpflow_isobufsrc_1 | SLEEP | 2.226 / 2.206 / 2.461 | 1.977 / 2.125 / 2.273 | -10.4%, -6.5% | 0.101 % |
| lpflow_isobufsrc_8 | A | 4.320 / 4.315 / 4.835 | 3.854 / 4.078 / 4.401 | -10.8%, -7.3% | 0.008 % |
| lpflow_isobufsrc_8 | SLEEP | 14.882 / 17.602 / 17.977 | 14.058 / 14.257 / 15.617 | -2.1%, -8.7% | 0.006 % |
| lpflow_clkbufkapwr_4 | A | 2.055 / 1.993 / 2.236 | 1.710 / 1.875 / 1.993 | -10.8%, -5.9% | 0.044 % |
| lpflow_clkinvkapwr_2 | A | 5.199 / 5.086 / 5.526 | 4.023 / 4.811 / 4.849 | -8.0%, -0.8% | 0.047 % |

## Leakage

cell_leakage_power (mean over the input states) against the kit at tt_025C_1v80: ratio ours / kit, gate [0.85, 2.0]; per state, ours / kit.  Against the second deck (a DC sweep's first point, read by ngspice's meas) at both corners, every state, gate +-1e-04.

| cell | ours / kit [nW] | ratio | per state: ours / kit | vs second deck, worst |
|---|---|---|---|---|
| lpflow_inputiso0p_1 | 0.00619 / 0.00530 | 1.17 | !A&!SLEEP 0.44, !A&SLEEP 1.03, A&!SLEEP 7.03, A&SLEEP 0.99 | 2.2e-07 |
| lpflow_inputiso1p_1 | 0.00287 / 0.00185 | 1.55 | !A&!SLEEP 0.54, !A&SLEEP 0.46, A&!SLEEP 3.64, A&SLEEP 11.98 | 3.1e-07 |
| lpflow_isobufsrc_1 | 0.00353 / 0.00218 | 1.62 | !A&!SLEEP 0.70, !A&SLEEP 5.02, A&!SLEEP 2.81, A&SLEEP 1.61 | 3.8e-07 |
| lpflow_isobufsrc_8 | 0.01481 / 0.00968 | 1.53 | !A&!SLEEP 0.31, !A&SLEEP 4.45, A&!SLEEP 0.53, A&SLEEP 2.13 | 3.1e-07 |
| lpflow_clkbufkapwr_4 | 0.00692 / 0.00460 | 1.50 | !A 2.23, A 0.68 | 2.1e-07 |
| lpflow_clkinvkapwr_2 | 0.00413 / 0.00391 | 1.06 | !A 0.12, A 1.14 | 6.2e-07 |

## Planted faults (each must fail)

| fault | measured | gate |
|---|---|---|
| clkinvkapwr_2 A->Y rise/fall swapped: held-out worst / bound | 4.88 | 1 |
| time unit off by 1000: held-out worst / bound | 19.8 | 1 |
| clkinvkapwr_2 wrong timing_sense: sense error | 2 | 0 |
| isobufsrc_1 SLEEP->X rise/fall swapped: held-out worst / bound | 59.8 | 1 |
| isobufsrc_1 SLEEP->X wrong timing_sense: sense error | 2 | 0 |
| isobufsrc_1 leakage states A&!SLEEP and !A&SLEEP swapped: worst relative error vs second deck | 1.57 | 0.0001 |
| isobufsrc_1 max_capacitance / max_transition at the grid's first index: error vs the last | -0.992, -0.993 | 1e-06 |
| clkinvkapwr_2 A->Y driver-waveform tables labelled with the ramp: held-out worst / bound | 2.96 | 1 |
| clkinvkapwr_2 A->Y ramp tables labelled with the driver waveform: held-out worst / bound | 2.31 | 1 |
| lpflow_isobufsrc_8 one output pull-down nfet (match 1) length doubled: A->X on-grid worst / bound (largest change cell_fall 2.9 %, fall_transition 2.9 %; 0.58 of the held-out bound) | 2.92 | 1 |
| lpflow_isobufsrc_8 one output pull-down nfet (match 2) length doubled: A->X on-grid worst / bound (largest change cell_fall 2.9 %, fall_transition 3.0 %; 0.61 of the held-out bound) | 3.04 | 1 |
| lpflow_isobufsrc_8 one output pull-down nfet (match 3) length doubled: A->X on-grid worst / bound (largest change cell_fall 2.9 %, fall_transition 3.2 %; 0.64 of the held-out bound) | 3.2 | 1 |
| lpflow_isobufsrc_8 one output pull-down nfet (match 4) length doubled: A->X on-grid worst / bound (largest change cell_fall 2.9 %, fall_transition 2.9 %; 0.58 of the held-out bound) | 2.91 | 1 |
| lpflow_isobufsrc_8 one output pull-down nfet (match 5) length doubled: A->X on-grid worst / bound (largest change cell_fall 2.9 %, fall_transition 3.0 %; 0.60 of the held-out bound) | 3.01 | 1 |
| lpflow_isobufsrc_8 one output pull-down nfet (match 6) length doubled: A->X on-grid worst / bound (largest change cell_fall 3.2 %, fall_transition 3.7 %; 0.73 of the held-out bound) | 3.65 | 1 |
| lpflow_isobufsrc_8 one output pull-down nfet (match 7) length doubled: A->X on-grid worst / bound (largest change cell_fall 2.9 %, fall_transition 2.8 %; 0.57 of the held-out bound) | 2.85 | 1 |
| lpflow_isobufsrc_8 one output pull-down nfet (match 8) length doubled: A->X on-grid worst / bound (largest change cell_fall 3.3 %, fall_transition 3.5 %; 0.70 of the held-out bound) | 3.5 | 1 |
| lpflow_clkinvkapwr_2 one output pull-down nfet (match 1) length doubled: A->Y on-grid worst / bound (largest change cell_fall 15.2 %, fall_transition 17.9 %; 3.34 of the held-out bound) | 17.9 | 1 |
| lpflow_clkinvkapwr_2 one output pull-down nfet (match 2) length doubled: A->Y on-grid worst / bound (largest change cell_fall 15.2 %, fall_transition 17.8 %; 3.33 of the held-out bound) | 17.8 | 1 |
| isobufsrc_1 sa/sb dropped: kit median rise_transition (A, SLEEP), ramp | 19.3 % / 18.7 % | 14.0 % |
| clkinvkapwr_2 both nfets (its whole pull-down) length doubled: kit median cell_fall / fall_transition, ramp | 17.6 % / 24.2 % | 10.0 % |

## Held-out errors, all arcs

![held-out errors](heldout_errors.png)

## Errors against the kit, all arcs

![kit errors](kit_errors.png)

