"""Repository and build locations (build/ is generated and ignored by git)."""
from __future__ import annotations

import os
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("SLATE_BUILD", REPO / "build"))
RESULTS = BUILD / "results"


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    p = Path(root) / "sky130A"
    if not p.is_dir():
        raise SystemExit(f"error: sky130A not found under PDK_ROOT={root} (set PDK_ROOT to the kit root)")
    return p
