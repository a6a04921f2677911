"""`agwire wire FILE.spef [--rdrv OHMS] [--ramp SECONDS] --json`.

Each *D_NET is driven from its driver pin (an *I pin of direction O, or a *P
port of direction I: SPEF directions are as seen from the design) by an ideal
source behind --rdrv; --ramp is the 0-100 % time of a saturated ramp, a step
without it.  One record per sink pin, SI units, crossing times from the start
of the input edge; `model` names where they came from: "explicit" (the
three-moment delay), "source_node", or "krylov:q" (the fallback at order q,
where the three-moment path named a fallback or the screen did not trust it;
`fallback` still says what the three-moment path did).  Bad input: message on stderr naming the file, exit 2,
nothing on stdout.
"""
from __future__ import annotations

import json
import math
import sys

from agwire import command, spef
from .moments import TreeError
from .pade import pade2
from .delays import tree_delays
from .twopole import ModelError, node_delay

ALPHAS = (0.1, 0.5, 0.9)
KEYS = ("net", "pin", "m0", "m1", "m2", "m3", "elmore", "pade_stable",
        "p1", "p2", "k1", "k2", "t10", "t50", "t90", "fallback", "model")


def _f(x):
    return float(x) if x is not None and math.isfinite(x) else None


def analyse(path: str, rdrv: float = 0.0, ramp: float | None = None) -> list[dict]:
    sp = spef.read(path)
    rows = []
    for net in sp.nets:
        tree = net.tree(rdrv)
        mom = tree.moments(3)
        final = tree_delays(tree, [c.name for c in net.sinks()], ramp)
        for pin in net.sinks():
            m = mom[pin.name]
            try:
                d = node_delay(m, ALPHAS, ramp)
            except ModelError as e:
                raise ModelError(f"{path}: net {net.name!r} pin {pin.name!r}: {e}") from None
            try:
                stable = pade2(*m).stable
            except ValueError:          # all higher moments zero: pin on the source
                stable = False
            falls = [c.fallback for c in d.crossings]
            fb = "none" if all(f == "none" for f in falls) else ";".join(
                f"t{int(a * 100)}:{f}" for a, f in zip(ALPHAS, falls) if f != "none")
            mod = d.model
            rows.append(dict(zip(KEYS, (
                net.name, pin.name, *(float(v) for v in m[:4]), float(-m[1]), bool(stable),
                _f(mod.p1) if mod else None, _f(mod.p2) if mod else None,
                _f(mod.k1) if mod else None, _f(mod.k2) if mod else None,
                *(_f(x) for x in final[pin.name].times), fb, final[pin.name].model))))
    return rows


def main(argv: list[str]) -> int:
    ap = command.Parser(prog="agwire wire", description=__doc__.splitlines()[0])
    ap.add_argument("spef", metavar="FILE.spef")
    ap.add_argument("--rdrv", type=float, default=0.0, metavar="OHMS",
                    help="driver resistance in ohm (default 0: ideal source)")
    ap.add_argument("--ramp", type=float, default=None, metavar="SECONDS",
                    help="0-100%% time of a saturated input ramp (default: step)")
    ap.add_argument("--json", action="store_true", help="print a JSON list (one object per sink)")
    try:
        a = ap.parse_args(argv)
    except SystemExit as e:
        return int(e.code or 0)
    if not (math.isfinite(a.rdrv) and a.rdrv >= 0.0):
        print(f"agwire wire: --rdrv must be a finite value >= 0, got {a.rdrv}", file=sys.stderr)
        return 2
    if a.ramp is not None and not (math.isfinite(a.ramp) and a.ramp > 0.0):
        print(f"agwire wire: --ramp must be a finite time > 0, got {a.ramp}", file=sys.stderr)
        return 2
    try:
        rows = analyse(a.spef, a.rdrv, a.ramp)
    except (spef.SpefError, TreeError, ModelError) as e:
        msg = str(e)
        if a.spef not in msg:
            msg = f"{a.spef}: {msg}"
        print(f"agwire wire: {msg}", file=sys.stderr)
        return 2
    if a.json:
        print(json.dumps(rows, indent=1))
    else:
        for r in rows:
            print(f"{r['net']} {r['pin']}: elmore {r['elmore']:.4g} s  t10 {r['t10']:.4g}  "
                  f"t50 {r['t50']:.4g}  t90 {r['t90']:.4g}  fallback {r['fallback']}")
    return 0
