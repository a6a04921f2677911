"""Planted faults: deliberate test bugs applied to a copy of a product file or of its output.

The product carries no switch, option, environment variable or parameter that injects a fault.
A test that shows a check catches a fault applies a patch to a COPY and runs the copy:

- `copy_patched(src, patch, dst_dir) -> Path`: copy a file (or a directory) into dst_dir and
  apply the patch there; the original is untouched.  Use it on product files and on outputs
  (a written netlist, deck or library).
- `import_patched(module, patch, dst_dir=None) -> module`: copy the package that holds the
  patched file, apply the patch, import the copy under a fresh name (a sibling of the real
  package, so `from .x import` resolves inside the copy and `from ..` to the real parent) and
  return the copy's `module`.  Example:
      checks = import_patched("agwire.wire.checks", "wire_m2_wrong_sign", tmp_path)
  runs agwire.wire.checks with tests/faults/wire_m2_wrong_sign.patch applied to its engine.py;
  `submodule(checks, "engine")` is that copy's engine.  Only the copy runs the patched code:
  a module outside it that imports the real package (agwire.spef makes real RCTrees) is
  unchanged, so hand such objects to the copy's functions (the copy's
  engine.from_tree(tree).moments() on a real tree).
- `patched_text(text, patch) -> str`: the patch applied to text held in memory.

A patch is either
- a unified diff, `tests/faults/<name>.patch` (name it by path or by `<name>`), with paths
  relative to the repository (`--- a/agwire/wire/engine.py`).  Its first line must read
  `# deliberate test bug: <what it breaks>`; further `#` lines before the first `---` are
  comments.  GNU patch skips those lines, so `patch -p1 < tests/faults/<name>.patch` applies
  it too; or
- a `Sub(path, old, new, bug)`: a stated text substitution (a literal, or a regular
  expression with regex=True), `old` found exactly `count` times (None: at least once);
  `bug` must start with "deliberate test bug".

A patch that does not apply exactly (a context line that does not match, `old` missing or
found a different number of times, no "deliberate test bug" first line, a copied module
importing its own package by absolute name so the copy would run unpatched code) raises
PatchError: a fault that cannot be planted fails its test, it never passes unplanted.
"""
from __future__ import annotations

import importlib
import importlib.util
import itertools
import re
import shutil
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
FAULTS = REPO / "tests" / "faults"
BUG = "deliberate test bug"
_fresh = itertools.count(1)


class PatchError(Exception):
    """A planted fault that cannot be planted as stated."""


@dataclass(frozen=True)
class Sub:
    """A stated text substitution in the file `path` (relative to the repository, or any
    name when applied to an output): `old` -> `new`, found exactly `count` times (None: at
    least once).  With regex=True, `old` is a regular expression (re.M) and `new` its
    replacement (re.sub's syntax)."""
    path: str
    old: str
    new: str
    bug: str
    count: int | None = 1
    regex: bool = False

    def __post_init__(self):
        if not self.bug.startswith(BUG):
            raise PatchError(f"Sub on {self.path}: its statement must start with {BUG!r}")


@dataclass(frozen=True)
class _Hunk:
    start: int               # 1-based first old line, as the @@ header states
    old: tuple[str, ...]
    new: tuple[str, ...]


@dataclass(frozen=True)
class Diff:
    """A parsed unified diff: {path: hunks}, and the file it came from."""
    source: str
    bug: str
    files: dict[str, tuple[_Hunk, ...]]


def load(patch) -> Diff | tuple[Sub, ...]:
    """A patch given by name ("wire_m2_wrong_sign"), by path, as Sub(s) or as a parsed Diff."""
    if isinstance(patch, Diff):
        return patch
    if isinstance(patch, Sub):
        return (patch,)
    if isinstance(patch, (list, tuple)) and all(isinstance(s, Sub) for s in patch):
        if not patch:
            raise PatchError("an empty list of substitutions plants nothing")
        return tuple(patch)
    p = Path(patch)
    if not p.exists() and "/" not in str(patch):
        p = FAULTS / f"{patch}.patch"
    if not p.is_file():
        raise PatchError(f"{patch}: no such patch file")
    return _parse(p.read_text(), str(p))


def _parse(text: str, source: str) -> Diff:
    lines = text.splitlines(keepends=True)
    if not lines or not lines[0].startswith(f"# {BUG}"):
        raise PatchError(f"{source}: first line must start with '# {BUG}'")
    files: dict[str, list[_Hunk]] = {}
    i, path = 0, None
    while i < len(lines):
        ln = lines[i]
        if ln.startswith("--- "):
            if i + 1 >= len(lines) or not lines[i + 1].startswith("+++ "):
                raise PatchError(f"{source}:{i + 1}: '---' without '+++'")
            path = _strip(lines[i + 1][4:].split("\t")[0].strip())
            files.setdefault(path, [])
            i += 2
            continue
        m = re.match(r"@@ -(\d+)(?:,(\d+))? \+(\d+)(?:,(\d+))? @@", ln)
        if m:
            if path is None:
                raise PatchError(f"{source}:{i + 1}: hunk before any file header")
            n_old = int(m[2]) if m[2] is not None else 1
            n_new = int(m[4]) if m[4] is not None else 1
            old, new = [], []
            i += 1
            while len(old) < n_old or len(new) < n_new:
                if i >= len(lines):
                    raise PatchError(f"{source}: hunk at line {m[0]} ends early")
                body = lines[i]
                if body.startswith("\\"):        # "\ No newline at end of file"
                    i += 1
                    continue
                tag, rest = body[:1], body[1:]
                if body in ("\n", ""):           # an empty context line whose space was lost
                    tag, rest = " ", "\n"
                if tag == " ":
                    old.append(rest)
                    new.append(rest)
                elif tag == "-":
                    old.append(rest)
                elif tag == "+":
                    new.append(rest)
                else:
                    raise PatchError(f"{source}:{i + 1}: unparsed hunk line {body!r}")
                i += 1
            if len(old) != n_old or len(new) != n_new:
                raise PatchError(f"{source}: hunk {m[0]} counts do not match its lines")
            files[path].append(_Hunk(int(m[1]), tuple(old), tuple(new)))
            continue
        if path is None or not ln.strip() or ln.startswith(("#", "diff ", "index ")):
            i += 1              # header comments, git's diff/index lines
            continue
        raise PatchError(f"{source}:{i + 1}: unparsed line {ln!r}")
    if not files or not all(files.values()):
        raise PatchError(f"{source}: no hunks")
    return Diff(source, lines[0][2:].strip(), {k: tuple(v) for k, v in files.items()})


def _strip(path: str) -> str:
    return path[2:] if path.startswith(("a/", "b/")) else path


def _apply_hunks(text: str, hunks, where: str) -> str:
    lines = text.splitlines(keepends=True)
    shift = 0
    for h in hunks:
        want = h.start - 1 + shift
        n = len(h.old)
        # Exact context only (no fuzz); the nearest match to the stated line wins.
        at = [k for k in range(len(lines) - n + 1) if tuple(lines[k:k + n]) == h.old]
        if not at:
            raise PatchError(f"{where}: hunk at line {h.start} does not match the file")
        k = min(at, key=lambda k: abs(k - want))
        lines[k:k + n] = h.new
        shift += len(h.new) - n
    return "".join(lines)


def _apply_subs(text: str, subs, where: str) -> str:
    for s in subs:
        if s.regex:
            new, n = re.subn(s.old, s.new, text, flags=re.M)
        else:
            new, n = text.replace(s.old, s.new), text.count(s.old)
        if n == 0 or (s.count is not None and n != s.count):
            raise PatchError(f"{where}: {s.old!r} found {n} times, expected "
                             f"{'at least 1' if s.count is None else s.count}")
        if new == text:
            raise PatchError(f"{where}: {s.old!r} -> {s.new!r} changes nothing")
        text = new
    return text


def patched_text(text: str, patch, path: str | None = None) -> str:
    """`text` with the patch applied.  A diff or substitution list naming more than one file
    needs `path` to say which of them `text` is."""
    p = load(patch)
    if isinstance(p, Diff):
        key = _pick(list(p.files), path, p.source)
        return _apply_hunks(text, p.files[key], f"{p.source} on {key}")
    keys = sorted({s.path for s in p})
    key = _pick(keys, path, "substitution")
    return _apply_subs(text, [s for s in p if s.path == key], f"substitution on {key}")


def _pick(keys: list[str], path, source: str) -> str:
    if path is None:
        if len(keys) != 1:
            raise PatchError(f"{source} names {keys}: say which file")
        return keys[0]
    path = str(path)
    hit = [k for k in keys if k == path or path.endswith("/" + k) or k.endswith("/" + path)]
    if len(hit) != 1:
        raise PatchError(f"{source}: names {keys}, none (or several) is {path}")
    return hit[0]


def _targets(p) -> list[str]:
    return list(p.files) if isinstance(p, Diff) else sorted({s.path for s in p})


def _patch_tree(root: Path, rel_root: str, p) -> None:
    """Apply every file of the patch, each named relative to the repository, inside the copy
    `root` of the repository directory `rel_root`."""
    for key in _targets(p):
        rel = Path(key).relative_to(rel_root) if rel_root else Path(key)
        f = root / rel
        if not f.is_file():
            raise PatchError(f"{key}: not in the copy of {rel_root or '.'}")
        f.write_text(patched_text(f.read_text(), p, key))


def copy_patched(src, patch, dst_dir) -> Path:
    """Copy `src` (a file or directory) into `dst_dir`, apply the patch to the copy, return
    the copy's path.  A file copy takes the patch's one file (or the one whose path matches
    src); a directory copy takes every patched file, all of which must lie inside it."""
    src, dst_dir = Path(src), Path(dst_dir)
    p = load(patch)
    dst_dir.mkdir(parents=True, exist_ok=True)
    dst = dst_dir / src.name
    if src.is_dir():
        shutil.copytree(src, dst, ignore=shutil.ignore_patterns("__pycache__"))
        try:
            rel_root = str(src.resolve().relative_to(REPO))
        except ValueError:
            rel_root = ""
        outside = [k for k in _targets(p) if rel_root and not k.startswith(rel_root + "/")]
        if outside:
            raise PatchError(f"{outside} lie outside {src}")
        _patch_tree(dst, rel_root, p)
        return dst
    if not src.is_file():
        raise PatchError(f"{src}: no such file to copy")
    keys = _targets(p)
    try:
        key = str(src.resolve().relative_to(REPO))
    except ValueError:
        key = None
    if len(keys) != 1 and key is None:
        raise PatchError(f"{keys}: say which is {src}")
    shutil.copyfile(src, dst)
    dst.write_text(patched_text(dst.read_text(), p, key if len(keys) != 1 else None))
    return dst


def import_patched(module: str, patch, dst_dir=None):
    """Import a patched copy of the package that holds `module` and every patched file, and
    return the copy's `module`.  The package is the deepest one that holds both, below the
    top-level package (a copy of the top level would resolve its absolute imports to the
    real one)."""
    p = load(patch)
    parts = module.split(".")
    files = [Path(k).with_suffix("").parts for k in _targets(p)]
    n = len(parts)
    for f in files:
        n = min(n, next((i for i, (a, b) in enumerate(zip(parts, f)) if a != b), min(len(parts), len(f))))
    # A plain module (not a package) cannot be the copied package itself.
    while n > 0 and not (REPO.joinpath(*parts[:n]) / "__init__.py").is_file():
        n -= 1
    if n < 2:
        raise PatchError(f"{module} and {_targets(p)} share no package below the top level")
    pkg = ".".join(parts[:n])
    src = REPO.joinpath(*parts[:n])
    dst_dir = Path(dst_dir) if dst_dir is not None else Path(tempfile.mkdtemp(prefix="planted-"))
    parent = ".".join(parts[:n - 1])
    while True:                 # a name unused in this process and in dst_dir
        name = f"_planted_{parts[n - 1]}_{next(_fresh)}"
        copy = dst_dir / name
        if not copy.exists() and f"{parent}.{name}" not in sys.modules:
            break
    shutil.copytree(src, copy, ignore=shutil.ignore_patterns("__pycache__"))
    _patch_tree(copy, str(src.relative_to(REPO)), p)
    absolute = re.compile(rf"^\s*(from|import)\s+{re.escape(pkg)}(\.|\s)", re.M)
    for f in copy.rglob("*.py"):
        if absolute.search(f.read_text()):
            raise PatchError(f"{f.name} imports {pkg} by absolute name: its copy would run "
                             "the unpatched package")
    importlib.import_module(parent)
    full = f"{parent}.{name}"
    spec = importlib.util.spec_from_file_location(full, copy / "__init__.py",
                                                  submodule_search_locations=[str(copy)])
    mod = importlib.util.module_from_spec(spec)
    sys.modules[full] = mod
    spec.loader.exec_module(mod)
    rest = parts[n:]
    return importlib.import_module(".".join([full, *rest])) if rest else mod


def submodule(copy, name: str):
    """The module `name` of a copied package (import_patched's answer, or a module in it):
    submodule(checks, "engine") is the copy's engine, patched if the patch named it."""
    pkg = copy.__name__ if hasattr(copy, "__path__") else copy.__name__.rpartition(".")[0]
    return importlib.import_module(f"{pkg}.{name}")
