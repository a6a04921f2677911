"""Place and route the ring with OpenROAD-flow-scripts.

`python -m agwire.ro.flow [BUILD]` (what `make ro` runs) takes ro/config.mk
through the whole flow in BUILD (default build/ro, ignored by git), once: a
`SYNTH_NETLIST_FILES` design reruns every stage on any later `make <target>`,
so the flow is called once for its final target and later steps read its
results.  A stamp of the design files' hash skips a rerun when nothing
changed.  Then `export.tcl` writes what sign-off and extraction read.
"""
from __future__ import annotations

import fcntl
import hashlib
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from agwire.char.tables import workers
from . import spec as ro_spec
from .design import RO

BUILD = ro_spec.REPO / "build" / "ro"


class FlowError(RuntimeError):
    pass


@dataclass(frozen=True)
class Layout:
    """The routed ring's files in a build folder."""
    build: Path
    design: str = "agwire_ro"

    @property
    def results(self) -> Path:
        return self.build / "results" / "sky130hd" / self.design / "base"

    @property
    def odb(self) -> Path:
        return self.results / "6_final.odb"

    @property
    def gds(self) -> Path:
        return self.results / "6_final.gds"

    @property
    def def_(self) -> Path:
        return self.results / "6_final.def"

    @property
    def pwr_verilog(self) -> Path:
        """The power-aware netlist (write_verilog -include_pwr_gnd), for LVS."""
        return self.build / f"{self.design}.pwr.v"

    @property
    def logs(self) -> Path:
        return self.build / "logs" / "sky130hd" / self.design / "base"

    @property
    def reports(self) -> Path:
        return self.build / "reports" / "sky130hd" / self.design / "base"


# What the flow and export.tcl read: a change to any of them remakes the layout.
INPUTS = ("agwire_ro.v", "agwire_ro.sdc", "config.mk", "pdn.tcl", "dont_touch.tcl",
          "touch_lift.tcl", "place.tcl", "kapwr_bridge.tcl", "export.tcl")


def _inputs_hash() -> str:
    h = hashlib.sha256()
    for name in INPUTS:
        h.update(name.encode() + b"\0" + (RO / name).read_bytes())
    return h.hexdigest()


def _run(cmd: list[str], cwd: Path, log: Path, env: dict | None = None) -> None:
    with open(log, "w") as f:
        r = subprocess.run(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT,
                           env={**os.environ, **(env or {})})
    if r.returncode:
        tail = log.read_text().splitlines()[-15:]
        raise FlowError(f"{' '.join(cmd[:3])} failed (exit {r.returncode}); {log}:\n" + "\n".join(tail))


def run(build: Path = BUILD) -> Layout:
    """The routed layout in `build`, made or remade as needed (one maker at a
    time: concurrent test sessions wait on a lock beside the build)."""
    build = Path(build).resolve()          # the tools run inside it
    build.parent.mkdir(parents=True, exist_ok=True)
    with open(build.parent / f".{build.name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        return _make(build)


def _make(build: Path) -> Layout:
    lay = Layout(build)
    stamp = build / "stamp"
    want = _inputs_hash()
    if stamp.is_file() and stamp.read_text() == want and lay.odb.is_file() \
            and lay.pwr_verilog.is_file():
        return lay
    flow = os.environ.get("FLOW_HOME")
    if not flow or not Path(flow, "Makefile").is_file():
        raise FlowError("$FLOW_HOME does not hold OpenROAD-flow-scripts (no Makefile)")
    if build.exists():
        shutil.rmtree(build)
    build.mkdir(parents=True)
    # One flow process tree at a time; it may use every core this run may
    # use (workers()).
    _run(["make", "-f", f"{flow}/Makefile", f"DESIGN_CONFIG={RO / 'config.mk'}",
          f"NUM_CORES={workers()}"], build, build / "flow.log", {"TMPDIR": "/tmp"})
    _run(["openroad", "-no_init", "-exit", str(RO / "export.tcl")], build,
         build / "export.log", {"RO_ODB": str(lay.odb), "RO_PWR_V": str(lay.pwr_verilog)})
    stamp.write_text(want)
    return lay


def _main(argv: list[str]) -> int:
    if len(argv) > 1:
        raise ValueError("usage: python -m agwire.ro.flow [BUILD]")
    print(run(Path(argv[0]) if argv else BUILD).gds)
    return 0


if __name__ == "__main__":
    from agwire import command
    sys.exit(command.run(_main, None, "agwire.ro.flow"))
