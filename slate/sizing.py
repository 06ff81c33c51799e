"""The sizing table (analysis/sizing.json, written by analysis/hand.py) as SPICE parameters.

`params()` flattens the table into names like `unit_tail_w`, `bias_m5_l`, `i_unit`; `write_params()`
writes them as a `.param` file that benches include, so no size is typed into a deck.
"""
from __future__ import annotations

import json
from pathlib import Path

from .fsutil import write_text_atomic
from .paths import BUILD, REPO

SIZING_FILE = REPO / "analysis" / "sizing.json"
PARAMS_FILE = BUILD / "sizing_params.spice"


def load(path: Path = SIZING_FILE) -> dict:
    if not path.is_file():
        raise SystemExit(f"error: {path} missing; run 'make hand-write'")
    return json.loads(path.read_text())


def params(z: dict | None = None) -> dict[str, float]:
    z = z or load()
    out: dict[str, float] = {}

    def walk(prefix: str, d):
        for k, v in d.items():
            if k.startswith("_") or k == "units":
                continue
            name = f"{prefix}_{k}".strip("_").lower()
            if isinstance(v, dict):
                walk(name, v)
            elif isinstance(v, bool):
                continue
            elif isinstance(v, (int, float)):
                out[name] = float(v)
            elif isinstance(v, list) and all(isinstance(x, (int, float)) for x in v):
                for i, x in enumerate(v):
                    out[f"{name}_{i}"] = float(x)
    walk("", z)
    return out


MAX_FINGER_W = 20.0        # um: a wider device is split into `m` equal parallel devices (schematic and layout)


def split(W: float) -> tuple[float, int]:
    """(width per device, number of devices) for a total width W: the one rule the schematic generator and
    the layout share, so both draw the same devices."""
    import math
    m = max(1, math.ceil(W / MAX_FINGER_W - 1e-9))
    return round(W / m, 3), m


DECAP_FINGER_W = 20.0      # um: every MOS decoupling capacitor is fingers of this width


def decap_split(W: float) -> tuple[float, int]:
    """(finger width, fingers) of a MOS decoupling capacitor of total width W: fingers of DECAP_FINGER_W,
    their number rounded (the total within half a finger of W). One finger size for all decoupling, so that
    the layout can put fingers of two capacitors on one strip."""
    return DECAP_FINGER_W, max(1, round(W / DECAP_FINGER_W))


def write_params(path: Path = PARAMS_FILE) -> Path:
    p = params()
    lines = ["* generated from analysis/sizing.json by slate/sizing.py; do not edit"]
    lines += [f".param {k}={v:.6g}" for k, v in sorted(p.items())]
    return write_text_atomic(path, "\n".join(lines) + "\n")
