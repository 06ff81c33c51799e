"""Planted fault: the analog and the digital ground shorted in the layout must fail the bounce-spur row.

    python -m layout.fault_bounce [--corner tt]

Draws `rfdac` with the fault `vssa_vssd_short` (layout/top.py) into build/layout_faults/, extracts it, and runs
the digital-supply bounce of benches/rfdac_bounce on that extracted netlist (the bench's bond wire on every
supply pin: with the grounds shorted on chip, the digital domain's bounce moves the analog ground). Exit 0 when
the spur fails the specification limit (the fault is caught), 1 when it passes (the fault would go unseen),
2 on bad input. (LVS catching the same fault is a test in tests/test_layout_rfdac.py.)
"""
from __future__ import annotations

import argparse
import sys

from slate import ngspice, spec as sp
from slate.paths import BUILD

from . import build as B

FAULT = "vssa_vssd_short"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="layout.fault_bounce", description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    a = ap.parse_args(argv)
    try:
        spec = sp.load()
        spec.corner(a.corner)
    except sp.SpecError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    folder = BUILD / "layout_faults" / FAULT
    rep = B.run("rfdac", steps=("draw", "pex"), fault=FAULT, out=folder)
    from benches.rfdac_bounce import run as bounce
    try:
        res = bounce.measure([a.corner], root=BUILD / "layout_faults" / "results", view="extracted",
                             netlist=folder / "rfdac.pex.spice", psrr=False)[a.corner]
    except ngspice.SimError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    row = spec.by_id["bounce_spur"]
    spur = res["digital"]["spur_dBc"]
    caught = not row.passes(spur)
    print(f"fault {FAULT}: bounce spur {spur:.1f} dBc against the limit {row.limit:g} dBc at {a.corner}: "
          + ("FAILS the row: the fault is caught" if caught else "passes: the fault would go UNSEEN")
          + f" (layout {rep['seconds']} s)")
    return 0 if caught else 1


if __name__ == "__main__":
    raise SystemExit(main())
