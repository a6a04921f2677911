"""ngspice's shared library (libngspice) kept loaded in one worker process:
tables.RUNNER "shared", measured against one ngspice -b per chunk and found
slower (reports/perf.md), kept so that the measurement can be made again.

Loading sky130's models takes ngspice about 4.5 s per circuit, as long as the
analysis of 60 points of a small cell.  A worker here loads
a circuit once and serves every chunk of points asked of it; between chunks
`reset` gives the circuit back its initial state (0.02 s), so a chunk's raw
files are the same bytes whatever ran before it in that worker (checked
against a fresh ngspice -b, tests/test_speed.py).  Only one circuit is held:
ngspice's `setcirc` back to an earlier circuit was seen to run the later one.

The worker is `python -m agwire.char.ngshared`: one request per line of
stdin, one reply per line on the pipe that was its stdout (ngspice's own
output goes through the SendChar callback into the reply; fd 1 is sent to
stderr so that nothing else can write into the replies).  libngspice holds one
simulator per process, so there is one worker process per pool thread
(tables._run), never more than the cores.
"""
from __future__ import annotations

import ctypes
import ctypes.util
import json
import os
import subprocess
import sys
import tempfile
import threading
from pathlib import Path

from .spice import SpiceError


def library() -> str:
    """The path of libngspice: AGWIRE_LIBNGSPICE, else the linker's."""
    name = os.environ.get("AGWIRE_LIBNGSPICE") or ctypes.util.find_library("ngspice")
    if not name or (os.sep in name and not Path(name).is_file()):
        raise SpiceError(f"libngspice ({name or 'ngspice'}) is not found: set "
                         f"AGWIRE_LIBNGSPICE to it, or AGWIRE_RUNNER=batch")
    return name


# -- the worker process ----------------------------------------------------------

def _serve() -> int:
    reply = os.fdopen(os.dup(1), "w", buffering=1)
    os.dup2(2, 1)
    lib = ctypes.CDLL(sys.argv[1] if len(sys.argv) > 1 else library())
    out: list[str] = []
    exited: list[int] = []
    chars = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
    stat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
    leave = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                             ctypes.c_int, ctypes.c_void_p)

    @chars
    def on_char(s, _i, _p):
        # "stdout x" / "stderr x": keep the text, as ngspice -b would print it
        out.append(s.decode("latin-1").split(" ", 1)[-1])
        return 0

    @leave
    def on_exit(status, _unload, _quit, _i, _p):
        exited.append(status)
        return 0

    # No status callback: ngspice calls it with its progress many times a
    # point, and a Python callback there cost about 10 % of the analysis
    # (measured on 16 points of isobufsrc_1)
    lib.ngSpice_Init(on_char, ctypes.cast(None, stat), on_exit, None, None, None, None)
    current = None
    for line in sys.stdin:
        req = json.loads(line)
        out.clear()
        if not current:
            for c in req["init"]:
                lib.ngSpice_Command(c.encode())
        if req["circuit"] != current:
            if current:
                lib.ngSpice_Command(b"remcirc")
            current = req["circuit"]
            lib.ngSpice_Command(f"source {current}".encode())
        else:
            lib.ngSpice_Command(b"reset")
        os.chdir(req["dir"])
        for c in req["commands"]:
            if exited:
                break
            lib.ngSpice_Command(c.encode())
        reply.write(json.dumps({"log": "\n".join(out), "exited": exited[:1]}) + "\n")
        if exited:          # ngspice asked to leave: its state is not to be reused
            return 1
    return 0


# -- the parent's handle on one worker ------------------------------------------

class Worker:
    """One worker process; `run` is called from one thread at a time."""

    def __init__(self, init: list[str]):
        self.init = init
        self.proc: subprocess.Popen | None = None
        self.circuit: str | None = None
        self.lock = threading.Lock()

    def _start(self) -> None:
        lib = library()
        # this very package, whatever the install points at
        here = str(Path(__file__).resolve().parents[2])
        env = dict(os.environ, OMP_NUM_THREADS="1",
                   PYTHONPATH=os.pathsep.join([here] + [p for p in [os.environ.get("PYTHONPATH")] if p]))
        self.err = tempfile.TemporaryFile()
        self.proc = subprocess.Popen([sys.executable, "-m", "agwire.char.ngshared", lib],
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                     stderr=self.err, text=True, env=env)
        self.circuit = None

    def run(self, circuit: Path, rundir: Path, commands: list[str], what: str) -> str:
        """Run `commands` on `circuit` (loaded if it is not the one held,
        otherwise reset) in `rundir`; return ngspice's output."""
        with self.lock:
            if self.proc is None or self.proc.poll() is not None:
                self._start()
            req = {"init": self.init, "circuit": str(circuit), "dir": str(rundir),
                   "commands": commands}
            try:
                self.proc.stdin.write(json.dumps(req) + "\n")
                self.proc.stdin.flush()
                line = self.proc.stdout.readline()
            except BrokenPipeError:
                line = ""
            if not line:
                self.err.seek(0)
                tail = self.err.read().decode(errors="replace").strip().splitlines()[-3:]
                self.close()
                raise SpiceError(f"libngspice worker died on {what}: {' | '.join(tail)}")
            rep = json.loads(line)
            self.circuit = str(circuit)
            if rep["exited"]:
                self.close()
                raise SpiceError(f"ngspice exited ({rep['exited'][0]}) on {what}: "
                                 f"{rep['log'][-1500:]}")
            return rep["log"]

    def close(self) -> None:
        if self.proc is not None:
            try:
                self.proc.stdin.close()
            except OSError:
                pass
            self.proc.wait()
            self.err.close()
            self.proc = None
            self.circuit = None


if __name__ == "__main__":
    sys.exit(_serve())
