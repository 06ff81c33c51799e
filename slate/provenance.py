"""Provenance of a measured figure: the conditions its decks ran at and the files they simulated, hashed.

Every ngspice run folder gets `provenance.json` (written by slate.ngspice just before ngspice starts): the
corner as the deck states it (the kit library section, `.temp`, the supply parameters, `.option seed`) and
the SHA-256 of every file the deck includes that is not the kit's (the netlist under test or a planted-fault
copy of it, the sizing parameters, the trimmed model library); the kit's own files under $PDK_ROOT are not
hashed.
A results file (slate.results) gathers the records of the runs behind it; the specification checker
recomputes the hashes and refuses a figure whose netlist has changed since it was simulated.
"""
from __future__ import annotations

import hashlib
import json
import os
import re
from pathlib import Path

from .paths import BUILD, REPO

RECORD = "provenance.json"
KINDS = ("netlist", "layout", "params", "models", "results", "file")

_INCLUDE = re.compile(r'^[ \t]*\.(?:include|inc|lib)[ \t]+"?([^"\s]+)"?(?:[ \t]+(\S+))?[ \t]*$', re.I | re.M)
_TEMP = re.compile(r"^\s*\.temp\s+(\S+)", re.I | re.M)
_SUPPLY = re.compile(r"^\s*\.param\s+supply_a=(\S+)\s+supply_d=(\S+)", re.I | re.M)
_SEED = re.compile(r"^\s*\.option\s+seed=(\d+)", re.I | re.M)
_HASHES: dict[tuple[str, int, int], str] = {}


class ProvenanceError(ValueError):
    pass


def sha256(path: Path | str) -> str:
    """SHA-256 of a file (cached per path, modification time and size within one process)."""
    p = Path(path)
    st = p.stat()
    key = (str(p.resolve()), st.st_mtime_ns, st.st_size)
    if key not in _HASHES:
        h = hashlib.sha256()
        with open(p, "rb") as f:
            for chunk in iter(lambda: f.read(1 << 20), b""):
                h.update(chunk)
        _HASHES[key] = h.hexdigest()
    return _HASHES[key]


def rel(path: Path | str) -> str:
    """A path as recorded: relative to the repository when inside it, else absolute."""
    p = Path(path).resolve()
    try:
        return str(p.relative_to(REPO.resolve()))
    except ValueError:
        return str(p)


def resolve(recorded: str) -> Path:
    p = Path(recorded)
    return p if p.is_absolute() else REPO / p


def kind_of(path: Path | str) -> str:
    p = Path(path).resolve()
    b = BUILD.resolve()
    if p.suffix == ".json":
        return "results"
    if p.suffix == ".gds":
        return "layout"
    for sub, kind in (("netlist", "netlist"), ("layout", "netlist"), ("pdk", "models")):
        if (b / sub) in p.parents:
            return kind
    if p.name.startswith("sizing_params"):
        return "params"
    return "netlist" if p.suffix in (".spice", ".sp", ".cir") else "file"


def source(path: Path | str, kind: str | None = None) -> dict:
    """A source entry {path, sha256, kind} for a file that exists now."""
    p = Path(path)
    if not p.is_file():
        raise ProvenanceError(f"source {p} does not exist")
    k = kind or kind_of(p)
    if k not in KINDS:
        raise ProvenanceError(f"source kind '{k}' not one of {KINDS}")
    return {"path": rel(p), "sha256": sha256(p), "kind": k}


def _own(path: Path) -> bool:
    """Not a file of the kit (the project's netlists, parameters and models, and planted-fault copies)."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")).resolve()
    return kit not in path.resolve().parents


def deck_record(deck_text: str) -> dict:
    """Conditions and hashed project includes of one deck (as slate.ngspice writes it)."""
    cond: dict = {}
    srcs = []
    for m in _INCLUDE.finditer(deck_text):
        p = Path(m.group(1))
        if m.group(2):                                            # .lib <library> <section>
            sec = m.group(2)
            cond["section"] = sec
            cond["process"] = sec[:-3] if sec.endswith("_mm") else sec
            cond["mismatch"] = sec.endswith("_mm")
        if p.is_file() and _own(p):
            srcs.append(source(p))
    t = _TEMP.search(deck_text)
    if t:
        cond["temp_c"] = float(t.group(1))
    s = _SUPPLY.search(deck_text)
    if s:
        cond["vdda"], cond["vddd"] = float(s.group(1)), float(s.group(2))
    sd = _SEED.search(deck_text)
    cond["seed"] = int(sd.group(1)) if sd else None
    return {"conditions": cond, "sources": srcs}


def write_run_record(run_dir: Path, deck_text: str) -> Path:
    p = Path(run_dir) / RECORD
    p.write_text(json.dumps(deck_record(deck_text), indent=1) + "\n")
    return p


def read_run_record(run_dir: Path) -> dict:
    p = Path(run_dir) / RECORD
    if not p.is_file():
        raise ProvenanceError(f"{run_dir}: no {RECORD} (not a run folder written by slate.ngspice)")
    return json.loads(p.read_text())


CORNER_KEYS = ("process", "temp_c", "vdda", "vddd")


def merge_runs(run_dirs) -> tuple[dict, list[dict], list[int]]:
    """(conditions, sources, seeds simulated) of a set of runs at one corner. The runs must agree on the
    corner, and a file may appear with one hash only (a netlist rewritten while a bench ran is an error)."""
    cond: dict | None = None
    by_path: dict[str, dict] = {}
    seeds: set[int] = set()
    for d in run_dirs:
        r = read_run_record(d)
        c = {k: r["conditions"].get(k) for k in CORNER_KEYS}
        if cond is None:
            cond = c
        elif c != cond:
            raise ProvenanceError(f"{d}: runs of one results file at different conditions ({c} vs {cond})")
        if r["conditions"].get("seed") is not None and r["conditions"].get("mismatch"):
            seeds.add(int(r["conditions"]["seed"]))
        for s in r["sources"]:
            old = by_path.setdefault(s["path"], s)
            if old["sha256"] != s["sha256"]:
                raise ProvenanceError(f"{s['path']} changed while the bench ran ({d})")
    return cond or {}, sorted(by_path.values(), key=lambda s: s["path"]), sorted(seeds)
