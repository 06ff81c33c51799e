"""What make test's benches and layouts have just built, reused by the tests instead of built again (no bench
runs twice in one CI run). A results file is reused only when it exists for every corner asked, every source
it recorded is unchanged (slate.results.check_sources: the netlists and decks it simulated, by hash) and it
is newer than the code that wrote it; a layout report only when it is newer than the layout generators, the
sizing table and the netlist it was checked against. Otherwise the caller builds what it needs itself, into
its own temporary folder (never into the benches' folders)."""
from __future__ import annotations

import json
from pathlib import Path

from slate import results
from slate.paths import BUILD, REPO, RESULTS

BENCH_CODE = [REPO / "benches" / "tb.py", REPO / "slate" / "ngspice.py", REPO / "slate" / "results.py",
              REPO / "spec" / "spec.toml", REPO / "analysis" / "checks.toml"]


def bench_results(bench: str, view: str, corners: list[str], root: Path = RESULTS) -> Path | None:
    """`root` when it holds current results of `bench` for every corner in `corners`, else None."""
    code = BENCH_CODE + sorted((REPO / "benches" / bench).glob("*"))
    newest = max(p.stat().st_mtime for p in code if p.is_file())
    for c in corners:
        f = results.result_path(bench, view, c, root)
        if not f.is_file() or f.stat().st_mtime < newest:
            return None
        if results.check_sources(json.loads(f.read_text())):
            return None
    return Path(root)


def layout_report(top: str, netlist: Path) -> tuple[dict, Path] | None:
    """(report, folder) of build/layout/<top> when it is newer than every input, else None."""
    folder = BUILD / "layout" / top
    rep = folder / "report.json"
    srcs = list((REPO / "layout").glob("*.py")) + list((REPO / "layout").glob("*.tcl")) + \
        [REPO / "analysis" / "sizing.json", netlist]
    if not rep.is_file() or not (folder / f"{top}.gds").is_file():
        return None
    if any(s.is_file() and s.stat().st_mtime > rep.stat().st_mtime for s in srcs):
        return None
    return json.loads(rep.read_text()), folder
