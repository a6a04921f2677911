"""How every command of the project ends on a failure: one line on stderr
naming the file, cell, arc, corner or point where one applies, and exit 2
(AGWIRE_DEBUG=1 shows the traceback instead), argument errors included
(Parser)."""
from __future__ import annotations

import argparse
import os
import sys


class UsageError(ValueError):
    """A command's arguments that do not parse."""


class Parser(argparse.ArgumentParser):
    """argparse, its errors one line: raised, for run() to print, where
    argparse would print its usage and exit."""

    def error(self, message):
        raise UsageError(f"{message} (see {self.prog} --help)")


def one_line(e: BaseException) -> str:
    """What went wrong, on one line: the error's own first line (it names the
    file, cell, arc and point where one applies), its kind where it is not ours."""
    msg = str(e.args[0]) if isinstance(e, KeyError) and e.args else str(e)
    first = (msg.strip().splitlines() or [""])[0]
    mod = type(e).__module__
    ours = mod.startswith("agwire") or mod == "__main__" or isinstance(e, KeyError)
    return first if ours and first else f"{type(e).__name__}: {first}"


def run(main, argv: list[str] | None, prog: str) -> int:
    """main(argv)'s exit code; any exception one line on stderr, exit 2."""
    try:
        return main(list(sys.argv[1:] if argv is None else argv))
    except (Exception, KeyboardInterrupt) as e:
        if os.environ.get("AGWIRE_DEBUG") == "1":
            raise
        print(f"{prog}: {one_line(e)}", file=sys.stderr)
        return 2

