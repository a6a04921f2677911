"""Command line: python -m agwire {corners,netlist,lib,wire} ..."""
from __future__ import annotations

import sys
from pathlib import Path

from . import command
from .char.kit import Kit, KitError

TARGET = "tt_085C_1v60"          # the corner Agwire exists for
VALIDATION = "tt_025C_1v80"      # the kit corner every library is judged at (left_out.VALIDATION)


def _kit(args) -> Kit:
    return Kit(args.kit)


def cmd_corners(args) -> int:
    kit = _kit(args)
    shipped = kit.corners()
    for c in shipped:
        print(c)
    (v0, v1), (t0, t1) = kit.envelope()
    print(f"# envelope: supply {v0:g}-{v1:g} V, temperature {t0:g}-{t1:g} C (every shipped "
          f"corner, all model sections); model sections: {', '.join(kit.model_sections())}")
    print(f"# {TARGET}: {'shipped' if TARGET in shipped else 'absent from the kit'}, "
          f"{'inside' if _inside(kit, TARGET) else 'outside'} the envelope")
    return 0


def _inside(kit: Kit, corner: str) -> bool:
    try:
        kit.check_corner(corner)
        return True
    except KitError:
        return False


def cmd_netlist(args) -> int:
    from .char import netlist
    kind = "plain" if args.plain else args.extraction or "extracted"
    print(netlist.get(_kit(args), args.cell, kind), end="")
    return 0


def cmd_lib(args) -> int:
    from . import arcs, liberty
    from .char import lod, netlist, tables
    from .liberty import left_out
    kit = _kit(args)
    out = Path(args.out)
    names = [arcs.cell(c).name for c in (args.cell or arcs.CELLS)]
    for n in names:
        if n not in arcs.CELLS:
            raise KeyError(f"{n} is a control cell, not part of the library")
    kit.check_corners(args.corner)     # refused before any simulation
    # every kit corner that judges a library made here (refused here too,
    # before any simulation, where the kit ships no corner of its models)
    need = list(dict.fromkeys(k for cor in args.corner for k in left_out.judging(kit, cor)))
    todo = [(c, corner) for corner in args.corner for c in names]
    progress = lambda s: print(f"char {s}", flush=True)  # noqa: E731
    chars = tables.characterise_many(kit, todo, args.netlist, input=args.input,
                                     progress=progress)
    # Each cell judged against the kit at each of those corners, with the
    # kit's declared edge: made here unless this run makes it already.
    ramp = {(ch.cell.name, ch.corner): ch for ch in chars
            if ch.drive.kind == "ramp" and ch.corner in need}
    more = [(n, k) for k in need for n in names if (n, k) not in ramp]
    if more:
        ramp.update(((ch.cell.name, ch.corner), ch) for ch in tables.characterise_many(
            kit, more, args.netlist, input="ramp", progress=progress))
    record = left_out.read(out / left_out.RECORD) if (out / left_out.RECORD).is_file() else {}
    for (name, k), ch in ramp.items():
        record.setdefault(name, {})[k] = left_out.judge_char(
            kit, ch, args.netlist, lod.short_pullup(netlist.devices(kit, name),
                                                    ch.cell.output))
    # the record first: a file never stands without the record of what it leaves out
    print(f"wrote {left_out.write(out / left_out.RECORD, record)}")
    for char in chars:
        misses = left_out.applying(record, char.cell.name, kit, char.corner)
        f = liberty.write(out / char.corner / f"{char.cell.name}.lib", char, kit, misses)
        print(f"wrote {f}")
        for m in misses:
            print(f"left out {m.line()}")
    # The merged library holds every cell whose file is in lib/<corner>/, so
    # that a subset run (--cell) refreshes its cells and keeps the others.
    for corner in args.corner:
        files = [out / corner / f"{c}.lib" for c in arcs.CELLS
                 if (out / corner / f"{c}.lib").is_file()]
        merged = liberty.merge(files,
                               out / f"sky130_fd_sc_hd__{corner}.lib")
        print(f"wrote {merged}")
    return 0


def cmd_ro(args) -> int:
    import json
    from .ro import predict
    _kit(args).check_corners(args.corner)
    preds = [predict.predict(c, closed=not args.no_closed, kit=_kit(args)) for c in args.corner]
    if args.json:
        print(json.dumps([p.figures() for p in preds], indent=1))
    else:
        print("\n".join(predict.text(p) for p in preds))
    return 0


def main(argv: list[str] | None = None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    if argv and argv[0] == "wire":
        from .wire.cli import main as wire_main
        return command.run(wire_main, argv[1:], "agwire wire")
    return command.run(_main, argv, "agwire")


def _main(argv: list[str]) -> int:
    ap = command.Parser(prog="python -m agwire")
    ap.add_argument("--kit", default="sky130A", help="process kit under $PDK_ROOT")
    sub = ap.add_subparsers(dest="cmd", required=True)
    sub.add_parser("corners", help="list the kit's shipped corners")
    p = sub.add_parser("netlist", help="print the subcircuit used for characterisation")
    p.add_argument("cell")
    g = p.add_mutually_exclusive_group()
    g.add_argument("--extracted", action="store_true",
                   help="the cell's own Magic extraction, as characterised (default)")
    g.add_argument("--plain", action="store_true", help="the kit's plain netlist")
    g.add_argument("--extraction", choices=("c", "rc"), help="a Magic extraction by name")
    p = sub.add_parser("lib", help="characterise every cell and write Liberty")
    p.add_argument("--corner", action="append", default=None)
    p.add_argument("--cell", action="append", default=None,
                   help="a cell to characterise (repeatable; default: every cell)")
    p.add_argument("--netlist", choices=("extracted", "plain"), default="extracted")
    p.add_argument("--input", choices=("driver", "ramp"), default="driver",
                   help="input edges: a real driver's waveform (default) or a linear ramp")
    p.add_argument("--out", default="lib")
    sub.add_parser("wire", help="three-moment wire delay of a SPEF (see wire --help)")
    p = sub.add_parser("ro", help="the ring's lap, period and frequency, predicted and checked")
    p.add_argument("--corner", action="append", default=None)
    p.add_argument("--json", action="store_true")
    p.add_argument("--no-closed", action="store_true",
                   help="skip the closed ring (extraction of the routed layout)")
    args = ap.parse_args(argv)
    if args.cmd in ("lib", "ro") and not args.corner:
        args.corner = [TARGET, VALIDATION]
    return {"corners": cmd_corners, "netlist": cmd_netlist, "lib": cmd_lib,
            "ro": cmd_ro}[args.cmd](args)


if __name__ == "__main__":
    sys.exit(main())
