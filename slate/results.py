"""Measured-results format: one JSON file per bench run (bench x view x corner).

    build/results/<view>/<bench>/<corner>.json
    {
      "schema": 1, "bench": "rfdac_fft", "view": "schematic", "corner": "tt", "form": "short",
      "seeds": [1001, ...] | null,
      "measured": {"<row id>": {"value": <float>, "samples": [<float>, ...] (MC rows)}},
      "extra": {...}           # figures that are reported but are not spec rows
    }

Only a bench that simulated a figure writes it; the checker never invents one.
"""
from __future__ import annotations

import json
import math
from dataclasses import dataclass
from pathlib import Path

from .fsutil import write_json_atomic
from .paths import RESULTS

FORMS = ("short", "full")


class ResultsError(ValueError):
    pass


@dataclass(frozen=True)
class Measurement:
    row: str
    view: str
    corner: str
    value: float
    bench: str
    form: str
    file: Path
    samples: tuple[float, ...] = ()


def result_path(bench: str, view: str, corner: str, root: Path = RESULTS) -> Path:
    return Path(root) / view / bench / f"{corner}.json"


def write(bench: str, view: str, corner: str, form: str, measured: dict[str, dict], extra: dict | None = None,
          seeds: list[int] | None = None, root: Path = RESULTS) -> Path:
    if form not in FORMS:
        raise ResultsError(f"form '{form}' not one of {FORMS}")
    for rid, m in measured.items():
        v = m.get("value")
        if not isinstance(v, (int, float)) or isinstance(v, bool):
            raise ResultsError(f"{bench}/{view}/{corner}: row '{rid}' has no numeric value")
    doc = {"schema": 1, "bench": bench, "view": view, "corner": corner, "form": form,
           "seeds": seeds, "measured": measured, "extra": extra or {}}
    return write_json_atomic(result_path(bench, view, corner, root), doc)


def load_all(root: Path = RESULTS) -> list[Measurement]:
    out: list[Measurement] = []
    root = Path(root)
    if not root.is_dir():
        return out
    for f in sorted(root.rglob("*.json")):
        try:
            doc = json.loads(f.read_text())
        except json.JSONDecodeError as e:
            raise ResultsError(f"{f}: not valid JSON ({e})") from None
        if not isinstance(doc, dict) or doc.get("schema") != 1:
            raise ResultsError(f"{f}: not a schema-1 results file")
        for key in ("bench", "view", "corner", "form", "measured"):
            if key not in doc:
                raise ResultsError(f"{f}: field '{key}' missing")
        for rid, m in doc["measured"].items():
            v = m.get("value") if isinstance(m, dict) else None
            if not isinstance(v, (int, float)) or isinstance(v, bool):
                raise ResultsError(f"{f}: row '{rid}' has no numeric 'value'")
            out.append(Measurement(rid, doc["view"], doc["corner"], float(v), doc["bench"], doc["form"], f,
                                   tuple(float(s) for s in m.get("samples", []))))
    return out


def finite(v: float) -> bool:
    return isinstance(v, (int, float)) and math.isfinite(v)
