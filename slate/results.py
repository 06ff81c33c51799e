"""Measured-results format: one JSON file per bench run (bench x view x corner), with its provenance.

    build/results/<view>/<bench>/<corner>.json
    {
      "schema": 2, "bench": "rfdac_dnl", "view": "schematic", "corner": "tt", "form": "short",
      "conditions": {"process": "tt", "temp_c": 27.0, "vdda": 1.8, "vddd": 1.8},   # as the decks ran
      "seeds": [1001, ...] | null,           # the Monte Carlo seeds the samples come from
      "seeds_simulated": [1001, ...],        # seeds found in the decks (or in the input results)
      "sources": [{"path": "build/netlist/rfdac.spice", "sha256": "...", "kind": "netlist"}, ...],
      "measured": {"<row id>": {"value": <float>, "samples": [<float>, ...] (MC rows)}},
      "extra": {...}           # figures that are reported but are not spec rows
    }

`sources` are the files the figure was computed from: the netlists, sizing parameters and model library each
deck included (slate.provenance, recorded as ngspice started), other results files a bench read (the
calibration loop), or a layout's GDS. Only a bench that simulated a figure writes it; the checker never
invents one, and it refuses a figure whose sources have changed since (spec/check.py).
"""
from __future__ import annotations

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

from . import provenance as pv
from .fsutil import write_json_atomic
from .paths import RESULTS

SCHEMA = 2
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
    doc: dict = field(default_factory=dict, compare=False, hash=False, repr=False)


def result_path(bench: str, view: str, corner: str, root: Path = RESULTS) -> Path:
    return Path(root) / view / bench / f"{corner}.json"


def runs_under(dirs: dict[str, Path], prefix: str) -> list[Path]:
    """The run folders (from ngspice.run_many) whose run name starts with `prefix`."""
    return [d for n, d in dirs.items() if n.startswith(prefix)]


def write(bench: str, view: str, corner: str, form: str, measured: dict[str, dict], extra: dict | None = None,
          seeds: list[int] | None = None, root: Path = RESULTS, *, runs=(), inputs=(), files=(),
          recorded=()) -> Path:
    """Write one results file. Provenance: `runs` (ngspice run folders: conditions and hashed includes),
    `inputs` (results files read: their conditions must agree, their seeds count as simulated), `files`
    (other sources, e.g. a GDS) and `recorded` (source entries hashed earlier, kept as they were: another
    block's GDS in the shared area file). At least one source is required; declared `seeds` must all have
    been simulated."""
    if form not in FORMS:
        raise ResultsError(f"form '{form}' not one of {FORMS}")
    for rid, m in measured.items():
        v = m.get("value")
        if not isinstance(v, (int, float)) or isinstance(v, bool):
            raise ResultsError(f"{bench}/{view}/{corner}: row '{rid}' has no numeric value")
    try:
        cond, sources, simulated = pv.merge_runs(runs)
        for f in inputs:
            ind = json.loads(Path(f).read_text())
            c = ind.get("conditions") or {}
            if cond and c and c != cond:
                raise ResultsError(f"{bench}/{view}/{corner}: input {f} ran at {c}, this bench at {cond}")
            cond = cond or c
            simulated = sorted(set(simulated) | set(ind.get("seeds_simulated") or []))
            sources.append(pv.source(f, "results"))
        sources += [pv.source(f) for f in files]
        paths = {x["path"] for x in sources}
        sources += [dict(x) for x in recorded if x["path"] not in paths]
    except pv.ProvenanceError as e:
        raise ResultsError(f"{bench}/{view}/{corner}: {e}") from None
    if not sources:
        raise ResultsError(f"{bench}/{view}/{corner}: no provenance (runs, inputs or files) given")
    if seeds:
        lost = sorted(set(seeds) - set(simulated))
        if lost:
            raise ResultsError(f"{bench}/{view}/{corner}: seeds {lost[:3]} declared but not simulated")
    doc = {"schema": SCHEMA, "bench": bench, "view": view, "corner": corner, "form": form,
           "conditions": cond, "seeds": list(seeds) if seeds else None, "seeds_simulated": simulated,
           "sources": sources, "measured": measured, "extra": extra or {}}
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
        if not isinstance(doc, dict) or doc.get("schema") != SCHEMA:
            raise ResultsError(f"{f}: not a schema-{SCHEMA} results file (rerun its bench)")
        for key in ("bench", "view", "corner", "form", "measured", "sources", "conditions", "seeds"):
            if key not in doc:
                raise ResultsError(f"{f}: field '{key}' missing")
        for rid, m in doc["measured"].items():
            v = m.get("value") if isinstance(m, dict) else None
            if not isinstance(v, (int, float)) or isinstance(v, bool):
                raise ResultsError(f"{f}: row '{rid}' has no numeric 'value'")
            out.append(Measurement(rid, doc["view"], doc["corner"], float(v), doc["bench"], doc["form"], f,
                                   tuple(float(s) for s in m.get("samples", [])), doc))
    return out


def check_sources(doc: dict) -> list[str]:
    """Problems with a results document's sources now: a missing file or a changed hash, also in the results
    files it was computed from (recursively); and no netlist or layout anywhere behind it."""
    if not doc.get("sources"):
        return ["no sources recorded"]
    errs, design = _walk(doc, {})
    if not errs and not design:
        errs.append("no netlist or layout among its sources")
    return errs


def _walk(doc: dict, seen: dict[str, bool]) -> tuple[list[str], bool]:
    errs: list[str] = []
    design = False
    for s in doc.get("sources") or []:
        p = pv.resolve(s["path"])
        if not p.is_file():
            errs.append(f"source {s['path']} no longer exists")
        elif pv.sha256(p) != s["sha256"]:
            errs.append(f"{s['kind']} {s['path']} changed since it was simulated (stale result: rerun the bench)")
        elif s["kind"] in ("netlist", "layout"):
            design = True
        elif s["kind"] == "results":
            key = str(p.resolve())
            if key not in seen:
                seen[key] = False
                sub_errs, sub_design = _walk(json.loads(p.read_text()), seen)
                seen[key] = sub_design
                errs += [f"via {s['path']}: {e}" for e in sub_errs]
            design = design or seen[key]
    return errs, design


def finite(v: float) -> bool:
    return isinstance(v, (int, float)) and math.isfinite(v)
