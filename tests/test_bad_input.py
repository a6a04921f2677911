"""Bad input: each kind gets one line on stderr naming the file
(and the cell, arc and point where one applies) and what is wrong, a
non-zero exit, no traceback, and leaves no output behind.  Malformed SPEF
has its own eight in tests/test_wire_spef.py; the kit's absence is nokit."""
from __future__ import annotations

import errno
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from agwire import files, liberty
from agwire.char import netlist, spice
from agwire.char.spice import SpiceError
from conftest import CASES, CELLS, CORNERS, REPO, TARGET, lib_file

CELL = "lpflow_clkinvkapwr_2"


def cli(args, tmp_path: Path, env: dict | None = None, out: str = "out"):
    """`python -m agwire ARGS`: (exit code, stderr); asserts the error form
    and that `tmp_path/out` was not made."""
    p = subprocess.run([sys.executable, "-m", "agwire", *args], cwd=REPO, capture_output=True,
                       text=True, env={**os.environ, **(env or {})}, stdin=subprocess.DEVNULL)
    err = p.stderr.strip()
    assert p.returncode != 0, p.stdout
    assert "Traceback" not in p.stderr, p.stderr
    assert len(err.splitlines()) == 1 and err.startswith("agwire: "), err
    assert not (tmp_path / out).exists()
    return p.returncode, err


@pytest.mark.parametrize("corner,what", [
    ("tt_085C_9v60", "outside the kit's envelope: supply 1.28-1.95 V"),
    ("tt_500C_1v60", "outside the kit's envelope"),
    ("tt_085C_0v20", "outside the kit's envelope"),
    ("tt_n50C_1v60", "temperature -40-100 C"),
    ("xx_085C_1v60", "is not of the form"),
], ids=["supply_high", "hot", "supply_low", "cold", "malformed"])
def test_corner_outside_the_envelope(tmp_path, corner, what):
    _, err = cli(["lib", "--corner", corner, "--cell", CELL, "--out", str(tmp_path / "out")],
                 tmp_path)
    assert corner in err and what in err, err


def test_unknown_cell(tmp_path):
    _, err = cli(["lib", "--cell", "nand9_1", "--out", str(tmp_path / "out")], tmp_path)
    assert "nand9_1 is not modelled" in err


def test_control_cell_is_not_the_library(tmp_path):
    _, err = cli(["lib", "--cell", "inv_1", "--out", str(tmp_path / "out")], tmp_path)
    assert "control cell" in err


def test_unknown_kit_is_nokit(tmp_path):
    _, err = cli(["--kit", "gf180", "lib", "--out", str(tmp_path / "out")], tmp_path)
    assert "nokit" in err and "gf180" in err


@pytest.mark.parametrize("root", ["/nonexistent/pdk", "file"], ids=["missing", "not_a_folder"])
def test_bad_pdk_root_is_nokit(tmp_path, root):
    if root == "file":
        root = str(tmp_path / "pdk_file")
        Path(root).write_text("not a kit\n")
    _, err = cli(["corners"], tmp_path, env={"PDK_ROOT": root})
    assert "nokit" in err and root in err


@pytest.mark.parametrize("tool,env,what", [
    ("ngspice", {"AGWIRE_NGSPICE": "/nonexistent/ngspice"}, "ngspice (/nonexistent/ngspice) is not on PATH"),
    ("libngspice", {"AGWIRE_RUNNER": "shared", "AGWIRE_LIBNGSPICE": "/nonexistent/libngspice.so"},
     "libngspice (/nonexistent/libngspice.so) is not found"),
    ("magic", None, "Magic is not on PATH"),
], ids=["ngspice", "libngspice", "magic"])
def test_tool_missing_from_path(tmp_path, tool, env, what):
    if env is None:       # a PATH with every tool but Magic
        keep = tmp_path / "bin"
        keep.mkdir()
        for t in ("ngspice", "sta", "yosys"):
            w = shutil.which(t)
            if w:
                (keep / t).symlink_to(w)
        # and an empty extraction cache, so that the cell must be extracted
        env = {"PATH": f"{keep}:/usr/bin:/bin", "AGWIRE_CACHE": str(tmp_path / "cache")}
    _, err = cli(["netlist", CELL] if tool == "magic" else
                 ["lib", "--cell", CELL, "--corner", TARGET, "--input", "ramp",
                  "--out", str(tmp_path / "out")], tmp_path, env=env)
    assert what in err, err


def test_opensta_missing_from_path(tmp_path, monkeypatch):
    from agwire import sta
    monkeypatch.setattr(sta, "STA", "/nonexistent/sta")
    s = tmp_path / "x.tcl"
    s.write_text("puts agwire-sta-done\n")
    with pytest.raises(sta.StaError, match="is not on PATH"):
        sta.run(s, tmp_path)


def test_ngspice_that_does_not_converge(tmp_path):
    """A deck whose operating point cannot be found: an error naming it."""
    deck = tmp_path / "bad.sp"
    deck.write_text("* no convergence: two diodes forced to 100 V, no stepping allowed\n"
                    "V1 a 0 100\nD1 a b dm\nD2 b 0 dm\n.model dm d is=1e-14\n"
                    ".option itl1=3 gminsteps=0 srcsteps=0\n.op\n.end\n")
    with pytest.raises(SpiceError, match=r"bad.sp: .*(timestep too small|aborted)"):
        spice.run(deck, tmp_path / "run")


@pytest.mark.parametrize("content", [b"", b"Title: x\nNo. Variables: 2\nNo. Points: 10\n"
                                     b"Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n\x00\x01"],
                         ids=["empty", "truncated"])
def test_raw_file_empty_or_truncated(tmp_path, content):
    p = tmp_path / "x.raw"
    p.write_bytes(content)
    with pytest.raises(Exception, match="x.raw"):
        spice.read_raw(p)


def test_netlist_without_subckt():
    with pytest.raises(netlist.NetlistError, match="no .subckt line"):
        netlist.pins("X1 a b c model\n")


def test_netlist_with_wrong_pins():
    sub = ".subckt cellx A Y VPWR VGND\n.ends\n"
    with pytest.raises(netlist.NetlistError, match=r"cellx: no connection for pins \['VPWR', 'VGND'\]"):
        netlist.instance("u", sub, {"A": "a", "Y": "y"})


def test_merge_of_a_file_that_is_not_ours(tmp_path):
    bad = tmp_path / "kit.lib"
    bad.write_text('library ("sky130_fd_sc_hd__tt_025C_1v80") {\n  cell ("x") {\n  }\n}\n')
    with pytest.raises(liberty.LibertyError, match="kit.lib: not a per-cell Agwire Liberty file"):
        liberty.merge([bad], tmp_path / "m.lib")
    assert not (tmp_path / "m.lib").exists()


def test_liberty_that_does_not_parse(tmp_path):
    bad = tmp_path / "bad.lib"
    bad.write_text("library (x) { cell ( \n")
    with pytest.raises(liberty.LibertyError, match="bad.lib: cannot parse"):
        liberty.read_cell(bad, "x")


def test_spec_missing(tmp_path):
    from agwire.ro import spec
    with pytest.raises(spec.SpecError, match="nospec.toml"):
        spec.load(tmp_path / "nospec.toml")


def test_wire_cli_on_a_missing_file(tmp_path):
    p = subprocess.run([sys.executable, "-m", "agwire", "wire", str(tmp_path / "no.spef")],
                       cwd=REPO, capture_output=True, text=True)
    assert p.returncode == 2 and "no.spef" in p.stderr and "Traceback" not in p.stderr
    assert len(p.stderr.strip().splitlines()) == 1


def test_disk_full_leaves_the_old_file(tmp_path, monkeypatch):
    """A write that fails half way (the disk full) leaves the old file byte
    for byte, and no temporary file."""
    target = tmp_path / "cell.lib"
    old = lib_file(TARGET, CELLS[0]).read_bytes()
    target.write_bytes(old)
    real = os.fsync

    def full(fd):
        raise OSError(errno.ENOSPC, "No space left on device")
    monkeypatch.setattr(os, "fsync", full)
    with pytest.raises(OSError, match="No space left"):
        files.write_text(target, "half a file")
    monkeypatch.setattr(os, "fsync", real)
    assert target.read_bytes() == old
    assert sorted(p.name for p in tmp_path.iterdir()) == ["cell.lib"]


# Progress lines ("char ...", one per arc each time a batch of its points is
# measured) seen before the run is killed: a count, never a time.
KILL_AFTER_LINES = 1


def test_killed_run_leaves_every_file_as_it_was(tmp_path):
    """A characterisation killed from outside (SIGKILL to its process group,
    ngspice included) once it has printed KILL_AFTER_LINES progress lines: the
    Liberty files it would have replaced are byte for byte the old ones, and
    nothing else is left in the folder."""
    import signal
    out = tmp_path / "lib"
    cell = f"sky130_fd_sc_hd__{CELL}"
    files.write_text(out / TARGET / f"{cell}.lib", lib_file(TARGET, cell).read_text())
    before = {p: p.read_bytes() for p in out.rglob("*") if p.is_file()}
    scratch = tmp_path / "scratch"          # the run's temporary folders, left by the kill
    scratch.mkdir()
    with open(tmp_path / "stderr", "w") as err:
        p = subprocess.Popen([sys.executable, "-m", "agwire", "lib", "--cell", CELL,
                              "--corner", TARGET, "--input", "ramp", "--out", str(out)],
                             cwd=REPO, stdout=subprocess.PIPE, stderr=err, text=True,
                             start_new_session=True,
                             env={**os.environ, "AGWIRE_WORKERS": "1", "TMPDIR": str(scratch)})
        seen, killed = [], False
        try:
            for line in p.stdout:
                seen.append(line)
                if sum(ln.startswith("char ") for ln in seen) == KILL_AFTER_LINES:
                    os.killpg(p.pid, signal.SIGKILL)
                    killed = True
                    break
        finally:
            if p.poll() is None and not killed:     # this test failed: leave no run behind
                os.killpg(p.pid, signal.SIGKILL)
            p.stdout.close()
            rc = p.wait()
    assert killed, ("the run ended before its progress lines", rc, seen[-5:],
                    (tmp_path / "stderr").read_text()[-500:])
    assert rc == -signal.SIGKILL, rc
    assert not any(ln.startswith("wrote ") for ln in seen), seen
    after = {p: p.read_bytes() for p in out.rglob("*") if p.is_file()}
    assert after == before
