"""Deck templates (SPICE, Magic and OpenSTA scripts) and their one renderer.

Templates are files in this folder; fields are written {{name}} so that SPICE
braces and Tcl braces or $variables pass through untouched.
"""
from __future__ import annotations

import re
from pathlib import Path

HERE = Path(__file__).parent
_FIELD = re.compile(r"\{\{(\w+)\}\}")


class DeckError(RuntimeError):
    pass


def template(name: str) -> str:
    p = HERE / name
    if not p.is_file():
        raise DeckError(f"no deck template {p}")
    return p.read_text()


def _fill(text: str, where: str, fields: dict) -> str:
    used = set(_FIELD.findall(text))
    missing = used - fields.keys()
    extra = fields.keys() - used
    if missing or extra:
        raise DeckError(f"template {where}: missing {sorted(missing)}, unused {sorted(extra)}")
    return _FIELD.sub(lambda m: str(fields[m.group(1)]), text)


def render(name: str, **fields) -> str:
    """Fill a template; a field left unfilled or given but unused is an error."""
    return _fill(template(name), name, fields)


def render_file(path: str | Path, **fields) -> str:
    """Fill a template that lives outside this folder (the OpenSTA scripts
    under sta/), by the same rules as `render`."""
    p = Path(path)
    if not p.is_file():
        raise DeckError(f"no template {p}")
    return _fill(p.read_text(), str(p), fields)
