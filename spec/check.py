"""Specification checker: measured | limit | brief | margin | status, per row, corner and view.

    python -m spec.check [--spec spec/spec.toml] [--results build/results] [--pending spec/pending.toml]
                         [--views schematic,extracted,layout] [--md build/spec_report.md]

A row/corner/view with no measurement is MISSING, which fails. With --pending, a cell listed in the pending
file prints PENDING (visible, with the issue that will fill it) instead; a pending cell that *has* a
measurement is STALE and fails, so the list can only shrink. Margins below the design target (3 dB or
30 %) are flagged THIN but do not fail. The frozen M1 limits (spec/M1.lock.json) are checked first.
Exit status: 0 all pass, 1 any FAIL/MISSING/STALE, 2 malformed input.
"""
from __future__ import annotations

import argparse
import sys
import tomllib
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from slate import results as res  # noqa: E402
from slate import spec as sp  # noqa: E402
from slate.fsutil import write_text_atomic  # noqa: E402
from slate.paths import BUILD, REPO, RESULTS  # noqa: E402

PENDING_FILE = REPO / "spec" / "pending.toml"


def load_pending(path: Path, spec: sp.Spec) -> dict[tuple[str, str], str]:
    """{(row id, view): reason} from the pending list."""
    if not path.is_file():
        raise sp.SpecError(f"{path}: pending file not found")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise sp.SpecError(f"{path}: not valid TOML ({e})") from None
    out: dict[tuple[str, str], str] = {}
    for i, p in enumerate(data.get("pending", []), 1):
        if not isinstance(p, dict) or not {"row", "views", "reason"} <= set(p):
            raise sp.SpecError(f"{path.name}: pending #{i} needs 'row', 'views' and 'reason'")
        if p["row"] not in spec.by_id:
            raise sp.SpecError(f"{path.name}: pending #{i} names unknown row '{p['row']}'")
        for v in p["views"]:
            if v not in spec.by_id[p["row"]].views:
                raise sp.SpecError(f"{path.name}: pending row '{p['row']}' has no view '{v}'")
            out[(p["row"], v)] = str(p["reason"])
    return out


def check_lock(spec: sp.Spec, lock_file: Path) -> list[str]:
    """Differences between the table in force and the frozen M1 table (empty when they agree)."""
    if not lock_file.is_file():
        return [f"{lock_file}: M1 lock missing"]
    lock = sp.read_lock(lock_file)
    now = sp.lock_payload(spec)
    errs = [f"row '{k}' is in the M1 table but not in the spec" for k in lock if k not in now]
    errs += [f"row '{k}' is not in the M1 table" for k in now if k not in lock]
    for k in set(lock) & set(now):
        for f in ("brief", "limit", "unit", "direction"):
            if lock[k][f] != now[k][f]:
                errs.append(f"row '{k}': {f} is {now[k][f]!r}, M1 table has {lock[k][f]!r}")
    return errs


def evaluate(spec: sp.Spec, meas: list[res.Measurement], pending: dict | None, views: set[str]):
    """Yield one dict per (row, corner, view) cell."""
    index: dict[tuple[str, str, str], list[res.Measurement]] = {}
    for m in meas:
        index.setdefault((m.row, m.corner, m.view), []).append(m)
    for key, ms in index.items():
        if key[0] not in spec.by_id:
            raise res.ResultsError(f"{ms[0].file}: measures unknown row '{key[0]}'")
        if len(ms) > 1:
            raise res.ResultsError(f"row '{key[0]}' at {key[1]}/{key[2]} is measured twice: "
                                   f"{ms[0].file} and {ms[1].file}")
    cells = []
    for row in spec.rows:
        for view in row.views:
            if view not in views:
                continue
            for corner in row.corners:
                ms = index.get((row.id, corner, view))
                cell = {"row": row, "corner": corner, "view": view, "measured": None, "margin": None,
                        "mu": "", "status": "MISSING", "note": "", "source": ""}
                is_pending = pending is not None and (row.id, view) in pending
                if ms:
                    m = ms[0]
                    cell["measured"] = m.value
                    cell["source"] = f"{m.bench} ({m.form})"
                    if not res.finite(m.value):
                        cell["status"] = "FAIL"
                        cell["note"] = "non-finite measurement"
                    else:
                        cell["margin"], cell["mu"] = row.margin(m.value)
                        cell["status"] = "PASS" if row.passes(m.value) else "FAIL"
                        if cell["status"] == "PASS" and row.margin_is_thin(m.value):
                            cell["note"] = "THIN margin"
                    if is_pending:
                        cell["status"] = "STALE"
                        cell["note"] = "measured but still listed in spec/pending.toml: remove the entry"
                elif is_pending:
                    cell["status"] = "PENDING"
                    cell["note"] = pending[(row.id, view)]
                cells.append(cell)
    return cells


def _fmt(v, nd=3):
    return "-" if v is None else f"{v:.{nd}g}" if abs(v) < 1e-3 and v != 0 else f"{v:.{nd}f}".rstrip("0").rstrip(".")


def render(cells, markdown: bool) -> str:
    head = ["row", "corner", "view", "measured", "limit", "brief", "unit", "margin", "status", "note"]
    rows = []
    for c in cells:
        r = c["row"]
        lim = ("<= " if r.direction == "max" else ">= ") + _fmt(r.limit)
        brief = ("<= " if r.direction == "max" else ">= ") + _fmt(r.brief)
        marg = "-" if c["margin"] is None else f"{c['margin']:+.2f} {c['mu']}"
        rows.append([r.id, c["corner"], c["view"], _fmt(c["measured"]), lim, brief, r.unit, marg, c["status"],
                     c["note"]])
    if markdown:
        out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
        out += ["| " + " | ".join(x.replace("|", "/") for x in row) + " |" for row in rows]
        return "\n".join(out) + "\n"
    w = [max(len(h), *(len(r[i]) for r in rows)) if rows else len(h) for i, h in enumerate(head)]
    w[-1] = len(head[-1])
    line = lambda xs: "  ".join(x.ljust(w[i]) for i, x in enumerate(xs)).rstrip()  # noqa: E731
    return "\n".join([line(head), line(["-" * n for n in w])] + [line(r) for r in rows]) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="spec.check", description=__doc__.splitlines()[0])
    ap.add_argument("--spec", type=Path, default=sp.SPEC_FILE)
    ap.add_argument("--lock", type=Path, default=sp.LOCK_FILE, help="frozen M1 table, or 'none' (design checks)")
    ap.add_argument("--results", type=Path, default=RESULTS)
    ap.add_argument("--pending", type=Path, default=None,
                    help="allow the cells listed in this file to be PENDING (make test only)")
    ap.add_argument("--views", default="schematic,extracted,layout")
    ap.add_argument("--md", type=Path, default=BUILD / "spec_report.md")
    ap.add_argument("--bench", default=None, help="only the rows this bench (comma list) measures")
    a = ap.parse_args(argv)
    try:
        spec = sp.load(a.spec)
        views = set(a.views.split(","))
        bad = views - sp.VIEWS
        if bad:
            raise sp.SpecError(f"unknown view '{sorted(bad)[0]}' (known: {', '.join(sorted(sp.VIEWS))})")
        lock_errs = [] if str(a.lock) == "none" else check_lock(spec, a.lock)
        pending = load_pending(a.pending, spec) if a.pending else None
        cells = evaluate(spec, res.load_all(a.results), pending, views)
        if a.bench:
            keep = set(a.bench.split(","))
            unknown = keep - {r.bench for r in spec.rows}
            if unknown:
                raise sp.SpecError(f"no row is measured by bench '{sorted(unknown)[0]}'")
            cells = [c for c in cells if c["row"].bench in keep]
    except (sp.SpecError, res.ResultsError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    text = render(cells, markdown=False)
    counts = {s: sum(c["status"] == s for c in cells) for s in ("PASS", "FAIL", "MISSING", "PENDING", "STALE")}
    thin = sum(c["note"] == "THIN margin" for c in cells)
    summary = (f"{len(cells)} cells: {counts['PASS']} pass ({thin} thin), {counts['FAIL']} fail, "
               f"{counts['MISSING']} missing, {counts['PENDING']} pending, {counts['STALE']} stale")
    print(text + summary)
    md = ["# Specification check", "", f"spec: `{a.spec.name}`, results: `{a.results}`", ""]
    if lock_errs:
        md += ["**M1 lock violated:**", ""] + [f"- {e}" for e in lock_errs] + [""]
    md += [render(cells, markdown=True), summary, ""]
    write_text_atomic(a.md, "\n".join(md))
    for e in lock_errs:
        print(f"FAIL: M1 lock: {e}", file=sys.stderr)
    failed = lock_errs or counts["FAIL"] or counts["MISSING"] or counts["STALE"]
    return 1 if failed else 0


if __name__ == "__main__":
    raise SystemExit(main())
