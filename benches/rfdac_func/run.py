"""rfdac_func: functional bench of the whole RF-DAC at static codes 0, 1, 16, 255, both signs.

    python -m benches.rfdac_func.run [--corners tt] [--codes 0,1,16,255] [--results DIR]

Per case: the differential output's fundamental at f_LO (complex, by DFT over whole LO periods), the supply
currents, and a check that the registers held the coded state. Against the hand analysis:
A_hand(code) = 2 R_se (2/pi) code I_unit (analysis/sizing.json). Writes rows func_amp_err and
func_phase_err (analysis/checks.toml) to build/design_checks/schematic/rfdac_func/<corner>.json.
"""
from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from slate import bench, ngspice, rfdac, results, sizing, spec as sp  # noqa: E402
from slate.paths import BUILD, REPO  # noqa: E402

DECK = REPO / "benches" / "rfdac_func" / "rfdac_func.spice"
DEFAULT_RESULTS = BUILD / "design_checks"
T_MEAS = (4e-9, 12e-9)           # whole LO periods after start-up
CODES = (0, 1, 16, 255)


def analyse(d: Path, f_lo: float, code: int, sign: int, vddd: float) -> dict:
    a = np.loadtxt(d / "func.dat")
    t = a[:, 0]
    vp, vn, ia, idd = a[:, 1], a[:, 3], a[:, 5], a[:, 7]
    m = (t >= T_MEAS[0] - 1e-15) & (t < T_MEAS[1] - 1e-15)
    x = 2 * np.mean((vp - vn)[m] * np.exp(-2j * np.pi * f_lo * t[m]))
    regs = np.atleast_2d(np.loadtxt(d / "regs.dat"))[:, 1::2]
    o = rfdac.outputs(code, sign)
    want = np.array([o[n.upper()] for n in rfdac.output_nets()]) * vddd
    held = bool(np.all(np.abs(regs - want) < 0.3 * vddd))
    return {"amp_V": float(abs(x)), "phase_deg": float(np.degrees(np.angle(x))), "i_vdda_A": float(-ia[m].mean()),
            "i_vddd_A": float(-idd[m].mean()), "registers_held": held}


def measure(corners: list[str], codes=CODES, root: Path = DEFAULT_RESULTS, deck: Path = DECK) -> dict:
    spec = sp.load()
    z = sizing.params()
    body = bench.resolve(deck.read_text())
    runs, cases = [], {}
    for c in corners:
        cn = spec.corner(c)
        for code in codes:
            for sign in (0, 1):
                name = f"rfdac_func/{c}/c{code}s{sign}"
                runs.append(ngspice.Run(name, rfdac.code_params(code, sign) + rfdac.ic_line(code, sign, cn.vddd) + body, cn))
                cases[name] = (c, code, sign)
    dirs = ngspice.run_many(runs, BUILD / "sim", "rfdac_func")
    out = {}
    for c in corners:
        cn = spec.corner(c)
        res = {}
        for name, (cc, code, sign) in cases.items():
            if cc == c:
                res[(code, sign)] = analyse(dirs[name], z["timing_f_lo"], code, sign, cn.vddd)
        hand = lambda code: 2 * z["load_r_se"] * (2 / math.pi) * code * z["unit_i_unit"]  # noqa: E731
        amp_err = max(abs(res[(k, s)]["amp_V"] / hand(k) - 1) * 100 for k in codes if k for s in (0, 1))
        ph_err = max(abs(((res[(k, 1)]["phase_deg"] - res[(k, 0)]["phase_deg"]) % 360) - 180) for k in codes if k)
        extra = {f"c{k}s{s}": v for (k, s), v in res.items()}
        extra["hand_amp_V"] = {str(k): hand(k) for k in codes}
        out[c] = {"file": results.write("rfdac_func", "schematic", c, "short",
                                        {"func_amp_err": {"value": amp_err}, "func_phase_err": {"value": ph_err}},
                                        extra, root=root),
                  "cases": res, "amp_err_pct": amp_err, "phase_err_deg": ph_err}
        for k in codes:
            r0, r1 = res[(k, 0)], res[(k, 1)]
            print(f"rfdac_func {c} code {k:3d}: A {r0['amp_V']*1e3:7.2f} / {r1['amp_V']*1e3:7.2f} mV (hand "
                  f"{hand(k)*1e3:7.2f}), phase {r0['phase_deg']:7.1f} / {r1['phase_deg']:7.1f} deg, "
                  f"I_VDDA {r0['i_vdda_A']*1e3:6.3f} mA, I_VDDD {r0['i_vddd_A']*1e3:6.3f} mA, "
                  f"registers held {r0['registers_held'] and r1['registers_held']}")
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="benches.rfdac_func.run")
    ap.add_argument("--corners", default="tt")
    ap.add_argument("--codes", default=",".join(map(str, CODES)))
    ap.add_argument("--results", type=Path, default=DEFAULT_RESULTS)
    a = ap.parse_args(argv)
    try:
        spec = sp.load()
        corners = a.corners.split(",")
        for c in corners:
            spec.corner(c)
        codes = tuple(int(x) for x in a.codes.split(","))
    except (sp.SpecError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    try:
        measure(corners, codes, a.results)
    except ngspice.SimError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
