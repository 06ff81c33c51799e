"""Release gate: exits non-zero, one line per reason, while anything stands between the project and a release.

    python -m spec.release [--spec spec/spec.toml] [--results build/results] [--unmet spec/unmet.toml]

Reasons: no sign-off results; a cell the sign-off check does not pass (FAIL, MISSING, REFUSED, STALE, with the
full forms required, as `make signoff` checks); a listed cell that passes or a not-built item that now exists
(STALE); and every entry of the unmet list, except one marked out of reach that carries three or more
recorded attempts and a written analysis. Such an entry is printed as unmet with its best figure, and a
cell it names may fail without blocking.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from slate import results as res  # noqa: E402
from slate import spec as sp  # noqa: E402
from slate import unmet as um  # noqa: E402
from slate.paths import REPO, RESULTS  # noqa: E402
from spec import check  # noqa: E402


def reasons(spec: sp.Spec, entries: list[um.Entry], results_root: Path, root: Path = REPO,
            hand_json: Path | None = None) -> tuple[list[str], list[str]]:
    """(blocking reasons, accepted out-of-reach entries), one line each."""
    out, accepted = [], []
    meas = res.load_all(results_root)
    ok_entries = {e.id for e in entries if e.accepted_out_of_reach()}
    if not meas:
        out.append(f"no results in {results_root}: run 'make signoff' first")
    else:
        short = []
        for c in check.evaluate(spec, meas, entries, set(sp.VIEWS), form="full"):
            where = f"{c['row'].id} {c['corner']} {c['view']}"
            if c["status"] == "UNMET":
                continue                 # the list's entry speaks for it (below)
            if c["status"] == "REFUSED" and c["note"] == check.SHORT_FORM:
                short.append(where)      # one line for them all: a short-form run (make test), not a sign-off
            elif c["status"] in check.FAILING:
                out.append(f"{c['status']}: {where}" + (f" ({c['note']})" if c["note"] else ""))
        if short:
            out.insert(0, f"REFUSED: {len(short)} cell(s) from short forms only ({check.SHORT_FORM}; run "
                          f"'make signoff'): {', '.join(short[:3])}{', ...' if len(short) > 3 else ''}")
    for e, why in check.stale_items(entries, spec, root, hand_json):
        out.append(f"STALE: {e.kind} {e.id}: {why}: remove it from the unmet list")
    for e in entries:
        text = um.line(e, spec)
        if e.id in ok_entries:
            accepted.append(f"UNMET (out of reach, accepted): {text}")
        elif e.out_of_reach:
            out.append(f"UNMET (out of reach claimed with {len(e.attempts)} attempt(s); "
                       f"{um.ATTEMPTS_FOR_OUT_OF_REACH} and an analysis needed): {text}")
        else:
            out.append(f"UNMET: {text}")
    return out, accepted


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="spec.release", description=__doc__.splitlines()[0])
    ap.add_argument("--spec", type=Path, default=sp.SPEC_FILE)
    ap.add_argument("--results", type=Path, default=RESULTS)
    ap.add_argument("--unmet", type=Path, default=um.UNMET_FILE)
    ap.add_argument("--root", type=Path, default=REPO)
    ap.add_argument("--hand", type=Path, default=um.HAND_JSON)
    a = ap.parse_args(argv)
    try:
        spec = sp.load(a.spec)
        entries = um.load(a.unmet, spec)
        block, accepted = reasons(spec, entries, a.results, a.root, a.hand)
    except (sp.SpecError, res.ResultsError, um.UnmetError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    for line in accepted:
        print(line)
    for line in block:
        print(line)
    if block:
        print(f"release blocked: {len(block)} reason(s)")
        return 1
    print("release: clear")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
