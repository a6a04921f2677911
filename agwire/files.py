"""Every output file is written whole or not at all.

The text goes to a temporary name in the target's own folder (so the rename
stays on one file system) and is renamed into place; on any failure, a full
disk included, the temporary file is removed and the old file, if any, is
left byte for byte as it was.
"""
from __future__ import annotations

import os
from pathlib import Path


def write_text(path: str | Path, text: str) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        with open(tmp, "w") as f:
            f.write(text)
            f.flush()
            os.fsync(f.fileno())
        os.replace(tmp, path)
    except BaseException:
        tmp.unlink(missing_ok=True)
        raise
    return path


def write_texts(texts: dict) -> list[Path]:
    """{path: text}, every file written to its temporary name first and only
    then each renamed into place: a failure while writing leaves every old
    file as it was and no new one."""
    tmps = []
    try:
        for path, text in texts.items():
            path = Path(path)
            path.parent.mkdir(parents=True, exist_ok=True)
            tmp = path.with_name(f".{path.name}.{os.getpid()}.tmp")
            tmps.append((tmp, path))
            with open(tmp, "w") as f:
                f.write(text)
                f.flush()
                os.fsync(f.fileno())
        for tmp, path in tmps:
            os.replace(tmp, path)
    except BaseException:
        for tmp, _ in tmps:
            tmp.unlink(missing_ok=True)
        raise
    return [path for _, path in tmps]


def write_bytes_of(save, path: str | Path) -> Path:
    """`save(tmp_path)` writes a file (matplotlib's savefig); it is renamed
    into place only if it returns."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.stem}.{os.getpid()}.tmp{path.suffix}")
    try:
        save(tmp)
        os.replace(tmp, path)
    except BaseException:
        tmp.unlink(missing_ok=True)
        raise
    return path
