"""Write files so that nothing half-written is ever left behind (write to a temp file, then rename)."""
from __future__ import annotations

import json
import os
import tempfile
from pathlib import Path


def write_text_atomic(path: Path | str, text: str) -> Path:
    """Write `text` to `path` through a temp file and a rename. A file that already holds exactly `text` is
    left as it is (its time stamp too): a netlist written again by a later stage of the same run is the same
    file, and whoever compares times or reads it meanwhile sees no change."""
    path = Path(path)
    try:
        if path.is_file() and path.stat().st_size == len(text.encode()) and path.read_text() == text:
            return path
    except (OSError, UnicodeDecodeError):
        pass
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    try:
        with os.fdopen(fd, "w") as f:
            f.write(text)
        os.replace(tmp, path)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise
    return path


def write_json_atomic(path: Path | str, obj) -> Path:
    return write_text_atomic(path, json.dumps(obj, indent=2, sort_keys=True) + "\n")
