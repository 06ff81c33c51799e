"""unit_dc bench: the Sooch bias and unit cells at DC, against the hand analysis.

    python -m benches.unit_dc.run [--corners tt,ss,ff] [--mc 30] [--deck FILE] [--results DIR]

Nominal operating point at each corner, then fixed-seed Monte Carlo (the kit's *_mm sections, seeds from
spec/spec.toml) at each corner. Writes build/design_checks/schematic/unit_dc/<corner>.json with the rows of
analysis/checks.toml; `python -m spec.check --spec analysis/checks.toml ...` holds them against the limits.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from slate import bench, ngspice, results, sizing, spec as sp  # noqa: E402
from slate.paths import BUILD, REPO  # noqa: E402

DECK = REPO / "benches" / "unit_dc" / "unit_dc.spice"
HAND_JSON = BUILD / "hand.json"
DEFAULT_RESULTS = BUILD / "design_checks"
COLS = ["vdda", "o1", "o2", "o16", "vbias", "vcasc", "vds_t", "vdsat_t", "vds_s", "vdsat_s", "ivdda"]


def body(deck: Path) -> str:
    txt = deck.read_text()
    if ".include sizing_params.spice" not in txt:
        raise SystemExit(f"error: {deck} does not include sizing_params.spice")
    return bench.resolve(txt)


def read(d: Path) -> dict:
    raw = np.atleast_2d(np.loadtxt(d / "unit_dc.dat"))[0, 1::2]
    if raw.size != len(COLS):
        raise ngspice.SimError(f"{d}: expected {len(COLS)} values, got {raw.size}")
    return dict(zip(COLS, raw))


def measure(corners: list[str], n_mc: int, deck: Path, root: Path) -> dict[str, dict]:
    spec = sp.load()
    z = sizing.params()
    if not HAND_JSON.is_file():
        raise SystemExit(f"error: {HAND_JSON} missing; run 'make hand' first")
    hand = json.loads(HAND_JSON.read_text())
    r_l, i_u = z["load_r_se"], z["unit_i_unit"]
    b = body(deck)
    runs = []
    for c in corners:
        corner = spec.corner(c)
        runs.append(ngspice.Run(f"unit_dc/{c}/nom", b, corner))
        runs += [ngspice.Run(f"unit_dc/{c}/mc{s}", b, corner, seed=s) for s in spec.mc_seeds(n_mc)]
    dirs = ngspice.run_many(runs, BUILD / "sim", "unit_dc")
    out = {}
    for c in corners:
        nom = read(dirs[f"unit_dc/{c}/nom"])
        i1 = (nom["vdda"] - nom["o1"]) / r_l
        i16 = (nom["vdda"] - nom["o16"]) / r_l
        meas = {"unit_current_err": {"value": abs(i1 / i_u - 1) * 100},
                "unit_x16_err": {"value": abs(i16 / (16 * i1) - 1) * 100},
                "tail_sat_margin": {"value": (nom["vds_t"] - nom["vdsat_t"]) * 1e3},
                "sign_sat_margin": {"value": (nom["vds_s"] - nom["vdsat_s"]) * 1e3}}
        extra = {"i_unit_A": i1, "vbias_V": nom["vbias"], "vcasc_V": nom["vcasc"], "tail_vds_V": nom["vds_t"],
                 "quad_source_V": nom["vds_t"] + nom["vds_s"], "bias_current_A": nom["ivdda"] - i1 * 18}
        seeds = None
        if n_mc:
            seeds = spec.mc_seeds(n_mc)
            mc = [read(dirs[f"unit_dc/{c}/mc{s}"]) for s in seeds]
            d = np.array([((m["vdda"] - m["o1"]) - (m["vdda"] - m["o2"])) / r_l / i_u for m in mc])
            if np.allclose(d, d[0]):
                raise ngspice.SimError(f"unit_dc/{c}: Monte Carlo samples are identical; mismatch not active")
            sig = float(np.std(d, ddof=1) / np.sqrt(2))
            sig_hand = hand["matching"]["sigma_u"][c]
            meas["unit_sigma_agree"] = {"value": abs(sig / sig_hand - 1) * 100, "samples": d.tolist()}
            extra.update({"sigma_u_sim": sig, "sigma_u_hand": sig_hand})
        out[c] = results.write("unit_dc", "schematic", c, "short", meas, extra, seeds, root=root,
                               runs=results.runs_under(dirs, f"unit_dc/{c}/"))
        print(f"unit_dc {c}: I_u {i1*1e6:.3f} uA (target {i_u*1e6:.1f}), x16 err {meas['unit_x16_err']['value']:.3f} %, "
              f"tail Vds-Vdsat {meas['tail_sat_margin']['value']:.0f} mV"
              + (f", sigma_u sim {extra['sigma_u_sim']*100:.3f} % vs hand {extra['sigma_u_hand']*100:.3f} %"
                 if n_mc else ""))
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="benches.unit_dc.run")
    ap.add_argument("--corners", default="tt,ss,ff")
    ap.add_argument("--mc", type=int, default=None, help="Monte Carlo samples (default: spec's count)")
    ap.add_argument("--deck", type=Path, default=DECK)
    ap.add_argument("--results", type=Path, default=DEFAULT_RESULTS)
    a = ap.parse_args(argv)
    try:
        spec = sp.load()
        corners = a.corners.split(",")
        for c in corners:
            spec.corner(c)
    except sp.SpecError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    n_mc = spec.mc_samples if a.mc is None else a.mc
    try:
        measure(corners, n_mc, a.deck, a.results)
    except ngspice.SimError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
