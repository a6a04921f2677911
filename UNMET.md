# Figures not yet met

One row per figure that the project does not meet yet, with its measured value
and the reason. No release while a row stands.

| figure | bound | measured | reason |
|---|---|---|---|
| Wire: explicit 50 % point within max(5 %, 2 ps) of ngspice at every node of random RC trees (reports/wire.md, wire_hist.png) | max(5 %, 2 ps) | 453 of 493 nodes within; worst 14.0 % where no fallback was taken (3 of 368 nodes), 447 % where one was (flagged by name) | Two-pole model error, not the explicit formula: near-source nodes of wire-dominated trees, mostly with no driver resistance, have moments dominated by slow distant poles (the paper's own caveat). The realistic stage net and the paper's C4 meet the bound. Needs a higher-order or per-node model; not built here. |
