"""Simulator time per bench and view, summed from the ngspice logs of the runs under build/sim.

    python -m slate.simtime [--sim build/sim]

Each run folder's deck.log ends with ngspice's 'Total elapsed time'; the sum per bench (first folder level)
and view (second level, where the bench has one) is what the README's bench table quotes. A run that was
overwritten by a later run of the same name counts once (its last run).
"""
from __future__ import annotations

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from slate.paths import BUILD  # noqa: E402

_ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = *([0-9.]+)", re.M)
VIEWS = ("schematic", "extracted")


def collect(sim: Path) -> dict[tuple[str, str], tuple[int, float]]:
    out: dict[tuple[str, str], list] = defaultdict(lambda: [0, 0.0])
    for log in sim.rglob("deck.log"):
        parts = log.relative_to(sim).parts
        bench = parts[0]
        view = parts[1] if len(parts) > 2 and parts[1] in VIEWS else "-"
        t = sum(float(x) for x in _ELAPSED.findall(log.read_text(errors="replace")))
        out[(bench, view)][0] += 1
        out[(bench, view)][1] += t
    return {k: (v[0], v[1]) for k, v in sorted(out.items())}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="slate.simtime")
    ap.add_argument("--sim", type=Path, default=BUILD / "sim")
    a = ap.parse_args(argv)
    if not a.sim.is_dir():
        print(f"error: {a.sim} not found (run some benches first)", file=sys.stderr)
        return 2
    rows = collect(a.sim)
    print(f"{'bench':16s} {'view':10s} {'runs':>5s} {'ngspice s':>10s}")
    for (bench, view), (n, t) in rows.items():
        print(f"{bench:16s} {view:10s} {n:5d} {t:10.0f}")
    print(f"{'all':16s} {'':10s} {sum(n for n, _ in rows.values()):5d} {sum(t for _, t in rows.values()):10.0f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
