"""Planted fault: the analog and the digital ground shorted in the layout must fail the bounce-spur row.

    python -m layout.fault_bounce [--corner tt] [--form short|full]

Draws `rfdac` with the fault `vssa_vssd_short` (layout/top.py) into build/layout_faults/, extracts it, and runs
the digital-supply bounce of benches/rfdac_bounce on that extracted netlist (the bench's bond wire on every
supply pin: with the grounds shorted on chip, the digital domain's bounce moves the analog ground). Exit 0 when
the spur fails the specification limit (the fault is caught), 1 when it passes (the fault would go unseen),
2 on bad input. (LVS catching the same fault is a test in tests/test_layout_rfdac.py.)
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from slate import ngspice, spec as sp
from slate.paths import BUILD

from . import build as B

FAULT = "vssa_vssd_short"


def _repin(pex: Path) -> Path:
    """With the grounds shorted, the extraction has one ground pin where the schematic has two (VSSA, VSSD):
    name the missing one again and tie it to the merged net (that tie is the layout's short itself), so that
    the bench's instance line, written for the schematic's pins, still fits."""
    from slate.netlist import NETLIST_DIR, subckt_ports
    text = pex.read_text()
    want = subckt_ports((NETLIST_DIR / "rfdac.spice").read_text(), "rfdac")
    have = subckt_ports(text, "rfdac")
    missing = [p for p in want if p not in have]
    if not set(missing) <= {"VSSA", "VSSD"} or len(missing) != 1:
        raise SystemExit(f"error: the faulted extraction lacks pins {missing}, not one of the two grounds")
    m = missing[0]
    keep = "VSSA" if m == "VSSD" else "VSSD"
    start = text.index(".subckt rfdac ")
    end = text.index("\n", start)
    while text[end + 1:end + 2] == "+":
        end = text.index("\n", end + 1)
    head = ".subckt rfdac " + " ".join(want)
    text = text[:start] + head + f"\nVfault_{m} {m} {keep} 0" + text[end:]
    out = pex.with_name("rfdac.fault.spice")
    out.write_text(text)
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="layout.fault_bounce", description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--form", choices=("short", "full"), default="short",
                    help="the bounce bench's form: short = quasi-static, full = the 10 MHz transient")
    a = ap.parse_args(argv)
    try:
        spec = sp.load()
        spec.corner(a.corner)
    except sp.SpecError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    folder = BUILD / "layout_faults" / FAULT
    rep = B.run("rfdac", steps=("draw", "pex"), fault=FAULT, out=folder)
    net = _repin(folder / "rfdac.pex.spice")
    from benches.rfdac_bounce import run as bounce
    try:
        res = bounce.measure([a.corner], root=BUILD / "layout_faults" / "results", view="extracted",
                             netlist=net, psrr=False, tag=f"_fault_{FAULT}", form=a.form)[a.corner]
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
