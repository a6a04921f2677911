"""The reference ring oscillator's specification, read from its TOML file.

The spec is the project's contract with the shuttle team and lives outside
the repository; nothing here copies a value from it.  Looked up in order:
$AGWIRE_SPEC, `<repo>/../shared/spec/ro.toml`, `/work/shared/spec/ro.toml`
(a clean clone elsewhere still finds the workplace's copy).
"""
from __future__ import annotations

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from agwire import arcs

REPO = Path(__file__).resolve().parents[2]
_PLACES = (REPO.parent / "shared" / "spec" / "ro.toml", Path("/work/shared/spec/ro.toml"))


class SpecError(RuntimeError):
    """The spec is missing or does not say what the design needs."""


def path() -> Path:
    env = os.environ.get("AGWIRE_SPEC")
    if env:
        return Path(env)
    for p in _PLACES:
        if p.is_file():
            return p
    raise SpecError(f"ro.toml not found (looked in {', '.join(map(str, _PLACES))}; "
                    "set AGWIRE_SPEC)")


def load(p: str | Path | None = None) -> dict:
    p = Path(p) if p else path()
    try:
        return tomllib.loads(p.read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise SpecError(f"{p}: {e}") from None


@dataclass(frozen=True)
class Stage:
    index: int
    cell: arcs.Cell
    pin: str            # the input on the ring

    @property
    def inst(self) -> str:
        return f"s{self.index}"

    @property
    def net(self) -> str:
        """The ring net this stage drives."""
        return f"n{self.index}"


def stages(spec: dict) -> list[Stage]:
    out = []
    for k, entry in enumerate(spec["design"]["ring"]):
        name, _, pin = entry.partition(":")
        c = arcs.cell(name)
        if pin not in c.inputs:
            raise SpecError(f"ring stage {k}: {name} has no input {pin!r}")
        out.append(Stage(k, c, pin))
    inversions = sum(st.cell.arc(st.pin).inverting for st in out)
    if inversions % 2 == 0:
        raise SpecError(f"ring has {inversions} inversions: it would not oscillate")
    return out


def corners(spec: dict) -> list[dict]:
    return list(spec["corners"])
