# What the kit's input-pin internal_power contains

Made by `python -m agwire.char.pin_power_study` (ngspice, tt_025C_1v80, extracted netlists, the kit's declared linear ramp at the kit's own input-pin index slews; held output at bare / 4 fF / max_capacitance, every edge followed by 10 ns; max step 2 ps, reltol 0.0001).  A study: no convention here is the product's unless it is `ours`.

Per input-pin table: median over the kit's 7 index slews of |candidate / kit - 1| (the kit's values exact at those slews).  Cycle sum: rise + fall entry of a pin (the energy the cell's supplies lose over a cycle of the pin), median over slews; its error is |candidate sum - kit sum| over the mean |kit entry|, the median over the 8 pins.  Output tables: the kit's index points simulated (7 slews x 3 loads per arc), |ours - (kit + kit pin)| / max(|kit + kit pin|, 1/2 C V^2), median per table (checks.power_against_kit's like for like, at the kit's own points).

## What a tool adds, and what each candidate would count

- A timing tool adds an input pin's internal_power on every edge of the pin (rise_power on a rise,
  fall_power on a fall), at the pin's slew, in every state when the group has no `when` (the kit's),
  in the named state only when it has one (ours).  For the net that drives the pin it adds 1/2 C V^2
  per transition as switching power, the pin's capacitance included: the C_in V^2 per cycle that the
  driver draws to charge the pin is counted there once.
- What is left for the pin's group is what the cell's own supplies deliver on the pin's edge: the
  input's coupling to supply-held nodes (charge pushed back into the supply on a rise and drawn on
  the fall: equal and opposite, zero over a cycle) and the cell's own dissipation (internal nodes
  that switch, crowbar current): the cycle sum.  A rise/fall asymmetry in a correct table is that
  dissipation, nothing else.
- (a) The window: an edge-only window cuts the cell's response short of its end; the static power
  is the leakage groups', so a window that keeps it counts it twice.  Any window that holds the
  settled response with the static power out measures the same energy.
- (b) The pin's own charge (1/2 C_in V^2 signed, C_in V^2 on the rise, 1/2 C_in V^2 on both) is the
  driving net's switching power: adding it to the pin's group counts it twice.
- (c) A glitch on the held output is the cell's own energy and belongs in the group, but its load is
  not an index of the group; the other state's energy is the output group's (the kit's output tables,
  with its pin tables added back, match our totals), so averaging it in counts it twice.
- (d) VPB is a supply of the cell (the same rail in a design): VPWR alone leaves out real energy;
  a ground's charge times V is not an energy a supply delivers.  The plain netlist and the pin
  capacitance scaling are diagnostics of the netlist, not conventions.

## Candidates

| candidate | group | what | input-pin tables within 10 % | median of the 16 medians | worst | cycle-sum error | worst output-table median |
|---|---|---|---|---|---|---|---|
| ours | - | the product's: window to the next edge (tables._window), VPWR+VPB, static power subtracted, held output at the characterisation's load | 9 of 16 | 9.1 % | 40.1 % | 8.2 % | 20.9 % |
| a_edge | a | the input edge only (0-100 % of the ramp), no static subtracted | 5 of 16 | 18.5 % | 61.3 % | 25.2 % | 115.9 % |
| a_settle | a | until the supplies' current settles, static subtracted | 9 of 16 | 9.1 % | 39.7 % | 9.1 % | 21.7 % |
| a_settle_raw | a | until the supplies' current settles, static kept | 9 of 16 | 9.1 % | 39.7 % | 9.1 % | 21.7 % |
| a_prod_raw | a | the product's window, static kept | 9 of 16 | 9.1 % | 40.1 % | 8.1 % | 20.9 % |
| a_3n | a | a fixed 3 ns from the edge's start, static subtracted | 9 of 16 | 9.1 % | 40.1 % | 8.1 % | 22.2 % |
| a_3n_raw | a | a fixed 3 ns from the edge's start, static kept | 9 of 16 | 9.1 % | 40.1 % | 8.0 % | 22.2 % |
| a_full_raw | a | the whole 10 ns after the edge, static kept | 9 of 16 | 9.1 % | 40.1 % | 7.4 % | 22.2 % |
| b_ein | b | + the energy the input source delivers (about +1/2 C V^2 on the rise, -1/2 C V^2 on the fall) | 2 of 16 | 113.8 % | 262.7 % | 6.1 % | 170.9 % |
| b_cv2_rise | b | + C_in V^2 drawn from the driver's supply on the rise (V times the pin's charge), nothing on the fall | 5 of 16 | 39.2 % | 483.1 % | 173.0 % | 303.9 % |
| b_half_both | b | + 1/2 C_in V^2 on both edges (1/2 V |Q_in|) | 1 of 16 | 94.7 % | 247.0 % | 172.6 % | 155.7 % |
| c_bare | c | held output bare (no load): the glitch's load energy out | 9 of 16 | 9.1 % | 40.2 % | 8.6 % | unchanged |
| c_max | c | held output at its max_capacitance: a glitch's energy grows | 9 of 16 | 9.1 % | 40.1 % | 7.8 % | unchanged |
| c_other | c | the OTHER state (the pin switches the output), at the kit's smallest load, its 1/2 C V^2 out | 0 of 16 | 286.8 % | 1087.4 % | 381.4 % | unchanged |
| c_mean | c | the mean of the held and the other state | 0 of 16 | 132.9 % | 549.0 % | 184.5 % | unchanged |
| d_vpwr | d | VPWR only (its own static subtracted) | 1 of 16 | 34.0 % | 125.5 % | 7.8 % | 52.9 % |
| d_vpb | d | VPB only | 0 of 16 | 76.1 % | 120.9 % | 25.3 % | 149.8 % |
| d_ground | d | the grounds' charge (VGND+VNB) times V | 0 of 16 | 222.3 % | 450.8 % | 7.5 % | 377.7 % |
| d_mean | d | the mean of the supplies' and the grounds' charge times V | 1 of 16 | 112.6 % | 230.8 % | 7.9 % | 193.9 % |
| d_plain | d | diagnostic, not a convention: the kit's plain netlist (no parasitics) | 0 of 16 | 35.1 % | 59.0 % | 25.4 % | unchanged |
| d_capscale | d | diagnostic, not a convention: ours times the kit's pin capacitance over ours (each the charge over the whole edge / V, on the edge's own direction) | 9 of 16 | 8.5 % | 28.1 % | 22.6 % | unchanged |

## Input-pin tables, median |candidate / kit - 1|

| cell | pin | table | ours | a_edge | a_settle | a_settle_raw | a_prod_raw | a_3n | a_3n_raw | a_full_raw | b_ein | b_cv2_rise | b_half_both | c_bare | c_max | c_other | c_mean | d_vpwr | d_vpb | d_ground | d_mean | d_plain | d_capscale |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| lpflow_inputiso0p_1 | A | rise_power | 3.4 | 6.5 | 3.5 | 3.5 | 3.4 | 3.4 | 3.4 | 3.4 | 98.1 | 191.7 | 97.5 | 3.4 | 3.4 | 415.2 | 209.4 | 24.2 | 79.2 | 191.7 | 97.5 | 48.8 | 4.8 |
| lpflow_inputiso0p_1 | A | fall_power | 3.7 | 7.5 | 3.8 | 3.8 | 3.7 | 3.7 | 3.7 | 3.7 | 95.5 | 3.7 | 89.4 | 3.7 | 3.7 | 318.9 | 157.6 | 24.5 | 79.3 | 189.9 | 96.8 | 49.1 | 3.2 |
| lpflow_inputiso0p_1 | SLEEP | rise_power | 5.1 | 11.7 | 4.0 | 4.0 | 5.1 | 5.1 | 5.1 | 5.1 | 153.4 | 264.9 | 133.0 | 5.1 | 5.1 | 383.1 | 194.1 | 28.6 | 68.1 | 282.8 | 141.2 | 59.0 | 8.0 |
| lpflow_inputiso0p_1 | SLEEP | fall_power | 5.8 | 35.1 | 5.7 | 5.7 | 5.8 | 5.8 | 5.8 | 5.8 | 44.2 | 5.8 | 40.7 | 5.8 | 5.8 | 175.9 | 86.1 | 5.5 | 111.1 | 104.3 | 54.5 | 53.3 | 22.0 |
| lpflow_inputiso1p_1 | A | rise_power | 10.9 | 8.7 | 10.7 | 10.7 | 10.9 | 10.9 | 10.9 | 10.9 | 262.7 | 483.1 | 247.0 | 10.9 | 10.9 | 1087.4 | 549.0 | 96.0 | 14.9 | 450.8 | 230.8 | 34.2 | 20.1 |
| lpflow_inputiso1p_1 | A | fall_power | 40.1 | 38.0 | 39.7 | 39.7 | 40.1 | 40.1 | 40.1 | 40.1 | 207.7 | 40.1 | 119.6 | 40.2 | 40.1 | 857.7 | 409.2 | 97.3 | 42.7 | 337.0 | 188.7 | 55.7 | 28.1 |
| lpflow_inputiso1p_1 | SLEEP | rise_power | 6.4 | 5.6 | 6.3 | 6.3 | 6.4 | 6.4 | 6.4 | 6.7 | 140.7 | 274.4 | 140.4 | 6.4 | 6.4 | 609.2 | 308.1 | 34.1 | 72.3 | 258.2 | 132.3 | 18.1 | 6.9 |
| lpflow_inputiso1p_1 | SLEEP | fall_power | 9.4 | 9.5 | 9.2 | 9.2 | 9.4 | 9.4 | 9.4 | 9.4 | 137.1 | 9.4 | 120.2 | 9.4 | 9.4 | 616.0 | 303.0 | 36.3 | 73.1 | 252.9 | 131.4 | 20.6 | 6.1 |
| lpflow_isobufsrc_1 | A | rise_power | 7.2 | 22.3 | 9.0 | 9.0 | 6.7 | 6.8 | 6.2 | 4.4 | 129.4 | 236.3 | 117.7 | 7.9 | 5.6 | 301.7 | 148.9 | 125.5 | 19.9 | 256.1 | 127.6 | 48.5 | 10.8 |
| lpflow_isobufsrc_1 | A | fall_power | 2.4 | 45.4 | 2.6 | 2.6 | 2.4 | 2.4 | 2.4 | 2.4 | 29.5 | 2.4 | 29.5 | 2.4 | 2.4 | 30.5 | 14.1 | 18.9 | 120.9 | 69.1 | 35.1 | 36.0 | 13.0 |
| lpflow_isobufsrc_1 | SLEEP | rise_power | 12.0 | 13.1 | 12.0 | 12.0 | 12.0 | 12.0 | 12.0 | 12.2 | 90.0 | 171.7 | 91.8 | 11.9 | 12.0 | 102.7 | 57.3 | 33.0 | 79.0 | 168.4 | 90.2 | 27.7 | 0.6 |
| lpflow_isobufsrc_1 | SLEEP | fall_power | 13.0 | 14.7 | 13.2 | 13.2 | 13.0 | 13.0 | 13.0 | 13.0 | 88.7 | 13.0 | 66.0 | 13.0 | 13.0 | 140.7 | 63.7 | 33.8 | 79.2 | 167.7 | 90.3 | 28.3 | 9.1 |
| lpflow_isobufsrc_8 | A | rise_power | 23.9 | 61.3 | 24.2 | 24.2 | 23.9 | 23.9 | 23.9 | 23.9 | 4.0 | 28.3 | 2.9 | 23.9 | 23.9 | 161.8 | 68.9 | 40.0 | 83.4 | 28.3 | 2.9 | 25.7 | 23.9 |
| lpflow_isobufsrc_8 | A | fall_power | 8.7 | 60.2 | 8.4 | 8.4 | 8.7 | 8.7 | 8.7 | 8.7 | 8.6 | 8.7 | 29.4 | 8.7 | 8.7 | 85.2 | 47.0 | 29.5 | 120.5 | 32.3 | 12.4 | 17.3 | 1.0 |
| lpflow_isobufsrc_8 | SLEEP | rise_power | 29.9 | 29.9 | 29.9 | 29.9 | 29.9 | 29.9 | 29.9 | 29.9 | 183.0 | 311.4 | 170.6 | 29.9 | 29.9 | 19.5 | 24.5 | 98.9 | 31.0 | 311.4 | 170.6 | 27.0 | 2.9 |
| lpflow_isobufsrc_8 | SLEEP | fall_power | 38.3 | 38.2 | 38.3 | 38.3 | 38.3 | 38.3 | 38.3 | 38.3 | 169.5 | 38.3 | 85.6 | 38.3 | 38.4 | 271.9 | 116.8 | 99.1 | 39.2 | 285.8 | 162.0 | 36.5 | 21.3 |

## Cycle sums (rise + fall entry), fJ, median over the kit's slews

| cell | pin | kit | ours | a_edge | a_settle | a_settle_raw | a_prod_raw | a_3n | a_3n_raw | a_full_raw | b_ein | b_cv2_rise | b_half_both | c_bare | c_max | c_other | c_mean | d_vpwr | d_vpb | d_ground | d_mean | d_plain | d_capscale |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| lpflow_inputiso0p_1 | A | 0.01 | -0.00 | -0.02 | 0.00 | 0.00 | -0.00 | -0.00 | 0.00 | 0.00 | 0.07 | 5.10 | 5.08 | -0.00 | -0.00 | 19.96 | 9.98 | -0.00 | 0.00 | 0.04 | 0.02 | -0.00 | -0.21 |
| lpflow_inputiso0p_1 | SLEEP | 8.60 | 8.06 | 5.82 | 8.06 | 8.06 | 8.06 | 8.06 | 8.06 | 8.06 | 9.20 | 13.91 | 13.91 | 8.06 | 8.06 | 28.24 | 18.15 | 8.06 | -0.00 | 8.06 | 8.06 | 3.83 | 6.83 |
| lpflow_inputiso1p_1 | A | 0.37 | -0.00 | 0.00 | -0.00 | -0.00 | -0.00 | -0.00 | -0.00 | -0.00 | 0.01 | 3.72 | 3.72 | -0.00 | -0.00 | 18.82 | 9.41 | -0.00 | -0.00 | -0.00 | -0.00 | -0.00 | -0.11 |
| lpflow_inputiso1p_1 | SLEEP | 0.05 | -0.00 | -0.02 | 0.00 | 0.00 | -0.00 | -0.00 | -0.00 | 0.00 | 0.03 | 4.38 | 4.38 | -0.00 | -0.00 | 20.37 | 10.18 | -0.00 | -0.00 | -0.00 | -0.00 | 0.01 | -0.16 |
| lpflow_isobufsrc_1 | A | 10.45 | 10.15 | 6.04 | 10.07 | 10.07 | 10.16 | 10.16 | 10.17 | 10.24 | 10.84 | 15.36 | 15.36 | 10.11 | 10.20 | 19.36 | 14.70 | 9.30 | 0.85 | 10.26 | 10.21 | 6.40 | 9.19 |
| lpflow_isobufsrc_1 | SLEEP | 0.05 | -0.00 | -0.03 | -0.00 | -0.00 | -0.00 | -0.00 | -0.00 | 0.00 | 0.06 | 7.05 | 7.05 | -0.00 | -0.00 | 10.79 | 5.39 | -0.00 | -0.00 | -0.00 | -0.00 | 0.01 | -0.34 |
| lpflow_isobufsrc_8 | A | 68.55 | 64.77 | 26.69 | 64.67 | 64.67 | 64.77 | 64.77 | 64.77 | 64.77 | 66.90 | 80.43 | 80.43 | 64.77 | 64.77 | 149.80 | 107.25 | 67.58 | -2.86 | 64.53 | 64.65 | 54.36 | 61.05 |
| lpflow_isobufsrc_8 | SLEEP | 1.93 | 0.01 | 0.03 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 0.02 | 0.33 | 39.66 | 39.68 | 0.01 | 0.01 | 48.75 | 24.39 | 0.00 | 0.01 | -0.03 | -0.01 | -0.01 | -1.90 |

## Entries at the kit's middle slew, fJ (rise / fall)

| cell | pin | kit | ours | a_edge | a_settle | a_settle_raw | a_prod_raw | a_3n | a_3n_raw | a_full_raw | b_ein | b_cv2_rise | b_half_both | c_bare | c_max | c_other | c_mean | d_vpwr | d_vpb | d_ground | d_mean | d_plain | d_capscale |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| lpflow_inputiso0p_1 | A | -2.71 / 2.72 | -2.62 / 2.62 | -2.53 / 2.52 | -2.61 / 2.62 | -2.61 / 2.62 | -2.62 / 2.62 | -2.62 / 2.62 | -2.62 / 2.62 | -2.62 / 2.62 | -0.05 / 0.12 | 2.49 / 2.62 | -0.07 / 5.15 | -2.62 / 2.62 | -2.62 / 2.62 | 8.39 / 11.24 | 2.89 / 6.93 | -2.06 / 2.05 | -0.56 / 0.56 | 2.49 / -2.45 | -0.07 / 0.09 | -1.39 / 1.38 | -2.84 / 2.63 |
| lpflow_inputiso0p_1 | SLEEP | 2.06 / 6.17 | 2.00 / 5.81 | 1.82 / 4.00 | 1.99 / 5.82 | 1.99 / 5.82 | 2.00 / 5.81 | 2.00 / 5.81 | 2.00 / 5.81 | 2.00 / 5.81 | 5.23 / 3.45 | 7.85 / 5.81 | 4.93 / 8.73 | 2.00 / 5.81 | 2.00 / 5.81 | 10.39 / 17.37 | 6.19 / 11.59 | 1.30 / 6.51 | 0.71 / -0.71 | 8.23 / -0.43 | 5.12 / 2.69 | 0.77 / 2.84 | 1.80 / 4.81 |
| lpflow_inputiso1p_1 | A | -0.79 / 1.16 | -0.70 / 0.70 | -0.72 / 0.72 | -0.70 / 0.70 | -0.70 / 0.70 | -0.70 / 0.70 | -0.70 / 0.70 | -0.70 / 0.70 | -0.70 / 0.70 | 1.28 / -1.27 | 3.02 / 0.70 | 1.16 / 2.56 | -0.70 / 0.70 | -0.70 / 0.70 | 7.54 / 10.98 | 3.42 / 5.84 | -0.03 / 0.03 | -0.67 / 0.67 | 2.76 / -2.76 | 1.03 / -1.03 | -0.52 / 0.52 | -0.95 / 0.84 |
| lpflow_inputiso1p_1 | SLEEP | -1.63 / 1.69 | -1.53 / 1.53 | -1.54 / 1.52 | -1.53 / 1.53 | -1.53 / 1.53 | -1.53 / 1.53 | -1.53 / 1.53 | -1.53 / 1.53 | -1.53 / 1.53 | 0.66 / -0.63 | 2.85 / 1.53 | 0.66 / 3.71 | -1.53 / 1.53 | -1.53 / 1.53 | 8.11 / 11.99 | 3.29 / 6.76 | -1.08 / 1.07 | -0.45 / 0.45 | 2.58 / -2.58 | 0.53 / -0.53 | -1.33 / 1.34 | -1.75 / 1.58 |
| lpflow_isobufsrc_1 | A | 2.05 / 8.14 | 1.89 / 7.95 | 1.60 / 4.45 | 1.75 / 7.93 | 1.75 / 7.93 | 1.89 / 7.95 | 1.91 / 7.95 | 1.93 / 7.95 | 1.98 / 7.95 | 4.71 / 5.74 | 7.10 / 7.95 | 4.49 / 10.56 | 1.82 / 7.95 | 1.94 / 7.95 | 8.34 / 10.63 | 5.11 / 9.29 | -0.69 / 9.68 | 2.58 / -1.73 | 7.54 / 2.41 | 4.71 / 5.18 | 0.94 / 5.17 | 1.81 / 7.09 |
| lpflow_isobufsrc_1 | SLEEP | -4.41 / 4.46 | -3.88 / 3.88 | -3.83 / 3.81 | -3.88 / 3.87 | -3.88 / 3.87 | -3.88 / 3.88 | -3.88 / 3.88 | -3.88 / 3.88 | -3.88 / 3.88 | -0.44 / 0.50 | 3.16 / 3.88 | -0.36 / 7.40 | -3.88 / 3.88 | -3.88 / 3.88 | -0.19 / 10.65 | -2.03 / 7.27 | -2.96 / 2.96 | -0.93 / 0.93 | 3.02 / -3.02 | -0.43 / 0.43 | -3.19 / 3.20 | -4.39 / 4.06 |
| lpflow_isobufsrc_8 | A | 29.98 / 37.87 | 22.81 / 41.16 | 11.62 / 15.07 | 22.73 / 41.06 | 22.73 / 41.06 | 22.81 / 41.16 | 22.81 / 41.16 | 22.81 / 41.17 | 22.81 / 41.17 | 31.18 / 34.61 | 38.47 / 41.16 | 30.64 / 48.99 | 22.81 / 41.16 | 22.81 / 41.16 | 78.48 / 70.13 | 50.65 / 55.65 | 17.79 / 49.04 | 5.01 / -7.88 | 38.47 / 25.20 | 30.64 / 33.18 | 22.27 / 31.33 | 22.82 / 37.48 |
| lpflow_isobufsrc_8 | SLEEP | -14.09 / 16.02 | -9.87 / 9.89 | -9.87 / 9.91 | -9.88 / 9.89 | -9.88 / 9.89 | -9.87 / 9.89 | -9.87 / 9.89 | -9.87 / 9.89 | -9.87 / 9.89 | 11.70 / -11.36 | 29.78 / 9.89 | 9.95 / 29.73 | -9.87 / 9.89 | -9.87 / 9.89 | -14.01 / 58.16 | -11.94 / 34.02 | -0.15 / 0.15 | -9.72 / 9.74 | 29.78 / -29.80 | 9.95 / -9.96 | -10.29 / 10.28 | -14.50 / 12.60 |

## Output tables, median against the kit with its input-pin energy added back

| cell | arc | table | ours | a_edge | a_settle | a_settle_raw | a_prod_raw | a_3n | a_3n_raw | a_full_raw | b_ein | b_cv2_rise | b_half_both | d_vpwr | d_vpb | d_ground | d_mean |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| lpflow_inputiso0p_1 | A->X | rise_power | 2.0 | 115.9 | 2.6 | 2.6 | 2.0 | 2.0 | 2.0 | 2.0 | 28.3 | 48.1 | 25.8 | 6.5 | 147.0 | 57.3 | 31.1 |
| lpflow_inputiso0p_1 | A->X | fall_power | 8.4 | 10.2 | 7.9 | 7.9 | 8.4 | 8.7 | 8.8 | 9.1 | 14.5 | 8.4 | 37.2 | 1.5 | 102.2 | 98.6 | 53.9 |
| lpflow_inputiso0p_1 | SLEEP->X | rise_power | 3.0 | 93.6 | 2.7 | 2.7 | 3.0 | 3.1 | 3.1 | 3.0 | 7.9 | 3.0 | 16.4 | 6.4 | 129.0 | 73.7 | 35.6 |
| lpflow_inputiso0p_1 | SLEEP->X | fall_power | 0.7 | 12.7 | 5.2 | 5.2 | 0.7 | 0.7 | 0.7 | 0.7 | 49.3 | 73.8 | 43.6 | 1.0 | 100.9 | 205.5 | 102.8 |
| lpflow_inputiso1p_1 | A->X | rise_power | 1.4 | 103.3 | 1.2 | 1.2 | 1.4 | 1.3 | 1.3 | 1.4 | 25.1 | 42.5 | 22.1 | 7.0 | 149.8 | 57.0 | 29.8 |
| lpflow_inputiso1p_1 | A->X | fall_power | 20.9 | 11.2 | 21.7 | 21.7 | 20.9 | 22.2 | 22.2 | 22.2 | 1.7 | 20.9 | 49.1 | 12.9 | 101.0 | 122.6 | 74.3 |
| lpflow_inputiso1p_1 | SLEEP->X | rise_power | 2.0 | 104.5 | 1.4 | 1.4 | 2.0 | 2.0 | 2.0 | 2.0 | 25.8 | 43.7 | 23.4 | 1.9 | 142.7 | 62.9 | 33.0 |
| lpflow_inputiso1p_1 | SLEEP->X | fall_power | 18.4 | 11.8 | 19.2 | 19.2 | 18.4 | 19.9 | 19.9 | 19.9 | 1.8 | 18.4 | 43.9 | 18.9 | 108.6 | 98.1 | 60.6 |
| lpflow_isobufsrc_1 | A->X | rise_power | 2.5 | 112.3 | 2.8 | 2.8 | 2.5 | 3.3 | 3.3 | 2.5 | 27.9 | 46.0 | 24.7 | 8.1 | 141.7 | 44.5 | 24.7 |
| lpflow_isobufsrc_1 | A->X | fall_power | 3.1 | 19.4 | 3.2 | 3.2 | 3.1 | 3.1 | 3.1 | 3.1 | 15.2 | 3.1 | 31.5 | 1.5 | 102.3 | 59.5 | 32.2 |
| lpflow_isobufsrc_1 | SLEEP->X | rise_power | 0.3 | 74.7 | 0.4 | 0.4 | 0.3 | 0.3 | 0.3 | 0.3 | 23.1 | 0.3 | 27.3 | 18.7 | 149.2 | 114.4 | 57.2 |
| lpflow_isobufsrc_1 | SLEEP->X | fall_power | 5.0 | 6.1 | 2.8 | 2.8 | 5.1 | 6.3 | 6.5 | 7.8 | 97.5 | 181.6 | 93.3 | 52.9 | 36.6 | 377.7 | 191.3 |
| lpflow_isobufsrc_8 | A->X | rise_power | 3.0 | 99.6 | 2.9 | 2.9 | 3.0 | 3.0 | 3.0 | 3.0 | 13.3 | 22.6 | 13.2 | 26.2 | 131.8 | 20.9 | 8.4 |
| lpflow_isobufsrc_8 | A->X | fall_power | 0.9 | 32.0 | 1.6 | 1.6 | 0.8 | 0.9 | 0.9 | 1.6 | 9.8 | 0.9 | 9.8 | 22.3 | 79.8 | 28.6 | 13.8 |
| lpflow_isobufsrc_8 | SLEEP->X | rise_power | 0.7 | 71.8 | 1.1 | 1.1 | 0.7 | 0.7 | 0.7 | 0.7 | 35.3 | 0.7 | 41.2 | 2.3 | 115.9 | 110.9 | 55.7 |
| lpflow_isobufsrc_8 | SLEEP->X | fall_power | 9.7 | 7.9 | 10.8 | 10.8 | 9.7 | 9.7 | 9.7 | 9.7 | 170.9 | 303.9 | 155.7 | 4.4 | 76.9 | 370.9 | 193.9 |

## Where the supplies' current settles after a held edge

Time from the edge's start to the last excursion past 1% of the largest (held output at the characterisation's load), the longest over the kit's slews, and the static power subtracted from `ours` (VPWR+VPB, the state after the edge).

| cell | pin | rise: settle (ns) | fall: settle (ns) | static after rise (pW) | static after fall (pW) |
|---|---|---|---|---|---|
| lpflow_inputiso0p_1 | A | 2.595 | 2.569 | 16.6 | 72.0 |
| lpflow_inputiso0p_1 | SLEEP | 2.503 | 2.531 | 16.6 | 17.4 |
| lpflow_inputiso1p_1 | A | 2.551 | 2.549 | 11.6 | 11.5 |
| lpflow_inputiso1p_1 | SLEEP | 2.521 | 2.511 | 124.9 | 10.6 |
| lpflow_isobufsrc_1 | A | 2.503 | 2.531 | 4143.5 | 9.6 |
| lpflow_isobufsrc_1 | SLEEP | 2.557 | 2.555 | 441.7 | 9.3 |
| lpflow_isobufsrc_8 | A | 2.501 | 2.523 | 59.5 | 290.3 |
| lpflow_isobufsrc_8 | SLEEP | 2.511 | 2.513 | 67.0 | 71.0 |

## Integration rules

Worst difference of a source's charge over a whole window between ngspice's meas INTEG and NumPy's trapezoid on the raw file: 1.13e-16 C (0.2036 fJ at 1.8 V; 66.78 % of that charge).  The figures above are meas's.

## Time step

lpflow_isobufsrc_1: 6 held points again at max step 1 ps and reltol 1e-05; worst difference of the supplies' energy per edge: prod window 0.0220 fJ (0.28 %); full window 0.0220 fJ (0.28 %); edge window 0.0224 fJ (1.33 %).
