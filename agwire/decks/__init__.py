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


def render(name: str, **fields) -> str:
    """Fill a template; a field left unfilled or given but unused is an error."""
    text = template(name)
    used = set(_FIELD.findall(text))
    missing = used - fields.keys()
    extra = fields.keys() - used
    if missing or extra:
        raise DeckError(f"template {name}: missing {sorted(missing)}, unused {sorted(extra)}")
    return _FIELD.sub(lambda m: str(fields[m.group(1)]), text)
