"""rfdac_bounce: spur from a 50 mV, 10 MHz supply bounce through a bond-wire RLC (benches/tb.py BondWire:
1 nH, 0.1 ohm, 1 pF pad), at full scale (code 255), per corner.

    python -m benches.rfdac_bounce.run [--corners tt,ss,ff] [--results DIR] [--view V] [--form short|full]

Digital bounce (the spec row bounce_spur): the full chip `rfdac`; the sine rides on the board side of both
VDDD and VSSD (the digital domain's ground bounce moves its whole supply). Analog (PSRR, reported): the same
bounce on VDDA alone, on the analog core `rfdac_core` with the digital outputs held by ideal sources.
Spur = the larger of the f_LO +- 10 MHz components relative to the carrier at f_LO, over exactly one bounce
period (also 100 LO periods).
"""
from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benches import tb  # noqa: E402
from slate import ngspice, results, sizing, spec as sp  # noqa: E402
from slate.paths import BUILD, REPO, RESULTS  # noqa: E402

HERE = REPO / "benches" / "rfdac_bounce"
CONTROL = (HERE / "rfdac_bounce.control").read_text()
BOUNCE_AMP, BOUNCE_F = 50e-3, 10e6
T0 = 4e-9


def spur(d: Path, f_lo: float) -> dict:
    a = np.loadtxt(d / "bounce.dat")
    t, v = a[:, 0], a[:, 1] - a[:, 3]
    t1 = T0 + 1 / BOUNCE_F
    car = tb.dft(t, v, f_lo, T0, t1)
    up, lo = tb.dft(t, v, f_lo + BOUNCE_F, T0, t1), tb.dft(t, v, f_lo - BOUNCE_F, T0, t1)
    return {"carrier_V": abs(car), "upper_dBc": 20 * math.log10(max(abs(up), 1e-15) / abs(car)),
            "lower_dBc": 20 * math.log10(max(abs(lo), 1e-15) / abs(car)),
            "spur_dBc": 20 * math.log10(max(abs(up), abs(lo), 1e-15) / abs(car))}


def measure(corners: list[str], root: Path = RESULTS, view: str = "schematic", netlist: Path | None = None,
            psrr: bool = True, tag: str = "") -> dict:
    """psrr=False skips the VDDA (analog PSRR) run, which no spec row reads (the extracted short form); `tag`
    names the runs apart (a planted-fault netlist runs beside the real one)."""
    spec = sp.load()
    z = sizing.params()
    runs = []
    for c in corners:
        cn = spec.corner(c)
        dig = tb.deck("full", cn, [(255, 0)], CONTROL, z["timing_f_s"], view=view,
                      bounce=tb.Bounce(("VDDD", "VSSD"), BOUNCE_AMP, BOUNCE_F))
        ana = tb.deck("core", cn, [(255, 0)], CONTROL, z["timing_f_s"], view=view,
                      bounce=tb.Bounce(("VDDA",), BOUNCE_AMP, BOUNCE_F))
        if netlist is not None:                      # a planted-fault copy of the netlist
            dig = dig.replace(str(tb.bench.dut_netlist("rfdac", view)), str(netlist))
        runs.append(ngspice.Run(f"rfdac_bounce/{view}{tag}/{c}/digital", dig, cn))
        if psrr:
            runs.append(ngspice.Run(f"rfdac_bounce/{view}{tag}/{c}/analog", ana, cn))
    dirs = ngspice.run_many(runs, BUILD / "sim", "rfdac_bounce")
    out = {}
    for c in corners:
        d = spur(dirs[f"rfdac_bounce/{view}{tag}/{c}/digital"], z["timing_f_lo"])
        a = spur(dirs[f"rfdac_bounce/{view}{tag}/{c}/analog"], z["timing_f_lo"]) if psrr else None
        extra = {"digital": d, "analog_psrr": a, "bounce": {"amp_V": BOUNCE_AMP, "freq_Hz": BOUNCE_F,
                                                            "bond_wire": tb.BondWire().__dict__}}
        out[c] = {"file": results.write("rfdac_bounce", view, c, "short", {"bounce_spur": {"value": d["spur_dBc"]}},
                                        extra, root=root), "digital": d, "analog": a}
        print(f"rfdac_bounce {view} {c}: digital-supply bounce spur {d['spur_dBc']:.1f} dBc "
              f"(upper {d['upper_dBc']:.1f}, lower {d['lower_dBc']:.1f})"
              + (f"; VDDA bounce (PSRR) {a['spur_dBc']:.1f} dBc" if a else "; VDDA bounce not run (short form)"))
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="benches.rfdac_bounce.run")
    ap.add_argument("--corners", default="tt,ss,ff")
    ap.add_argument("--results", type=Path, default=RESULTS)
    ap.add_argument("--netlist", type=Path, default=None)
    ap.add_argument("--form", choices=("short", "full"), default="short",
                    help="extracted view, short: the digital-supply bounce only (the spec row)")
    ap.add_argument("--view", choices=("schematic", "extracted"), default="schematic",
                    help="the netlist simulated: xschem's, or the layout's parasitic extraction")
    a = ap.parse_args(argv)
    try:
        spec = sp.load()
        corners = a.corners.split(",")
        for c in corners:
            spec.corner(c)
    except sp.SpecError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    try:
        measure(corners, a.results, view=a.view, netlist=a.netlist,
                psrr=not (a.view == "extracted" and a.form == "short"))
    except ngspice.SimError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
