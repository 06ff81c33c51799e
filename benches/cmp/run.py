"""Comparator benches: offset (Monte Carlo), noise (.noise -> trnoise, checked), resolution of 1 mV,
regeneration time constant, kickback, and offset shift under a clock-synchronous 100 mV supply bounce.

    python -m benches.cmp.run [--corners tt,ss,ff] [--mc 30] [--results DIR] [--view extracted] [--netlist FILE]

DUT: `cmp_strongarm` (xschem netlist). Bench elements: VDDA (and the bounce), the clock at f_s (evaluate
while high), the inputs at the sense common mode V_cm = VDDA - 16 I_u R_s, each through the sense resistance
R_s (the source impedance the comparator sees in the calibration loop), the input ramp, and trnoise.

The inputs hang from the comparator's VDDA like the sense resistors in `cal`, so a VDDA bounce moves them too.
Offset: the differential input steps once each clock period (changing while the latch resets): a coarse ramp
over +-V_RANGE in DV_COARSE steps, then a fine ramp of DV_FINE steps about the coarse flip; the offset is where
the decision flips. cmp_offset_sigma = the root-mean-square of the 30 seeds'
offsets about zero (so a systematic offset counts, not only the spread). Bounce: the same ramp with VDDA and
VSSA both lifted 100 mV for 0.5 ns at every rising clock edge; cmp_bounce_shift = worst |shift| over seeds.
Noise: `.noise` of the integration phase (noise_deck) gives the input-referred density; integrated from
F_MIN to B_n = 1 / (2 t_int), t_int from the nominal transient (clock edge to the latch PMOS turning on).
The bench then drives trnoise of that rms into INP, one value per clock period, at two DC inputs and checks
that the decision statistics return that rms (design check cmp_noise_agree, tolerance in analysis/checks.toml).
Resolve: +1 mV after -1 mV (the output must change), clock edge (50 %) to Q at VDDA/2; tau from the
exponential growth of |V(A) - V(B)| between 50 and 500 mV.
"""
from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

import numpy as np
from scipy.stats import norm

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from slate import bench, ngspice, results, sizing, spec as sp  # noqa: E402
from slate.netlist import NETLIST_DIR  # noqa: E402
from slate.paths import BUILD, RESULTS  # noqa: E402

TOP = "cmp_strongarm"
# Offset in two ramps per seed: a coarse one over +-V_RANGE (about 4 sigma of the hand-analysis offset) in
# DV_COARSE steps finds the flip within DV_COARSE; a fine one over +-HALF_FINE about it, in DV_FINE steps,
# measures it (with and without the supply bounce, so the bounce shift is resolved to DV_FINE).
V_RANGE, DV_COARSE = 16e-3, 1e-3
HALF_FINE, DV_FINE = 1.5e-3, 0.1e-3
# Decisions per trnoise run: ngspice 45 draws trnoise unseeded (no option reproduces it), so the check is
# statistical; 800 keeps its 1-sigma spread near 7 %.
N_NOISE = 800
# Noise below F_MIN (f_s / 1000: slower than a calibration measurement of ~1000 decisions) is offset drift,
# which the calibration's input swap removes; it is not counted as decision noise.
F_MIN = 250e3
DESIGN_RESULTS = BUILD / "design_checks"


def _common(netlist: Path | None, bounce: bool) -> str:
    sup = ("VDDA vdda 0 {supply_a}\nVSSA vssa 0 0\n" if not bounce else
           "VDDA vdda 0 PULSE({supply_a} {supply_a+0.1} {tclk/2} 100p 100p 300p {tclk})\n"
           "VSSA vssa 0 PULSE(0 0.1 {tclk/2} 100p 100p 300p {tclk})\n")
    # chgtol 1e-16 (default 1e-14): with the input held at the offset the latch sits near metastability,
    # and the default charge tolerance let the time step collapse there (seen in the trnoise runs)
    txt = (".include sizing_params.spice\n.include dut.spice\n.option chgtol=1e-16\n"
           ".param tclk={1/timing_f_s} vcm={supply_a-16*unit_i_unit*sense_r} vsn={-16*unit_i_unit*sense_r}\n" + sup +
           "VCLK clk 0 PULSE(0 {supply_a} {tclk/2} 50p 50p {tclk/2-50p} {tclk})\n"
           "RSP inp_s inp {sense_r}\nRSN inn_s inn {sense_r}\n"
           "XCMP clk inp inn vdda vssa q qb cmp_strongarm\n")
    txt = bench.resolve(txt, top=TOP)
    if netlist is not None:
        txt = txt.replace(str(NETLIST_DIR / f"{TOP}.spice"), str(netlist))
    return txt


def ramp_points(center: float, half: float, dv: float) -> np.ndarray:
    """The differential input of a ramp: center - half .. center + half in steps of dv, one per clock period."""
    return center + np.arange(-half, half + dv / 2, dv)


def ramp_deck(netlist, bounce: bool, vin: np.ndarray) -> str:
    """The ramp, after one settling period at its first value (the first decision after the operating point
    is the latch's start-up, not a comparison: seen as a lone '1' before a row of '0's)."""
    pts = []
    for k, v in enumerate([vin[0]] + list(vin)):
        t = k * 4e-9                           # one clock period (f_s = 250 MHz); steps while the latch resets
        pts += [(t, v), (t + 3.9e-9, v)]
    pwl_p = " ".join(f"{t:.5g} {{vsn+{v / 2:.6g}}}" for t, v in pts)
    pwl_n = " ".join(f"{t:.5g} {{vsn-{v / 2:.6g}}}" for t, v in pts)
    # the inputs are the sense nodes: I R below the comparator's own VDDA (they move with a VDDA bounce)
    return _common(netlist, bounce) + (f"VIP inp_s vdda PWL({pwl_p})\nVIN inn_s vdda PWL({pwl_n})\n"
                                       f".control\ntran 50p {(len(vin) + 1) * 4e-9:.5g}\nlinearize v(q) v(clk)\n"
                                       "wrdata ramp.dat v(q) v(clk)\necho SLATE_DONE\n.endc\n")


def offset_from(d: Path, vin: np.ndarray) -> float:
    """The input where the decision flips for good: midway between the last '0' and the '1' after it. A ramp
    that never flips reports a value beyond its end (so a fine ramp that missed the flip shows, never hides)."""
    a = np.loadtxt(d / "ramp.dat")
    t, q = a[:, 0], a[:, 1]
    dec = np.array([np.interp(k * 4e-9 + 3.8e-9, t, q) for k in range(1, len(vin) + 1)]) > 0.9
    dv, span = float(vin[1] - vin[0]), float(vin[-1] - vin[0])
    if dec[0]:                                                        # '1' from the start: below the ramp
        return float(vin[0] - 2 * span)
    if not dec[-1]:                                                   # not '1' at its end: above the ramp
        return float(vin[-1] + 2 * span)
    k = int(np.nonzero(~dec)[0][-1]) + 1                              # the '1' after the last '0'
    return float(vin[k] - dv / 2)


def noise_deck() -> str:
    """.noise of the comparator's integration phase, linearised: its tail (gate at VDDA) and input pair, with
    the sizes of the sizing table, drains held at VDDA - 0.3 V (their level early in the integration) by 0 V
    sources; the output is the differential drain current through an ideal current-to-voltage converter
    (bench elements). The latch and reset devices are off in this phase; the latch's own noise, divided by
    the integration gain, is left out (hand analysis: a few tens of percent)."""
    return bench.resolve(
        ".include sizing_params.spice\n.param vcm={supply_a-16*unit_i_unit*sense_r}\n"
        "VDDA vdda 0 {supply_a}\nVX vx 0 {supply_a-0.3}\n"
        "XT s vdda 0 0 sky130_fd_pr__nfet_01v8 w={comparator_tail_w} l={comparator_tail_l}\n"
        "X1 d1 inp s 0 sky130_fd_pr__nfet_01v8 w={comparator_pair_w} l={comparator_pair_l}\n"
        "X2 d2 inn s 0 sky130_fd_pr__nfet_01v8 w={comparator_pair_w} l={comparator_pair_l}\n"
        "VD1 vx d1 0\nVD2 vx d2 0\nH1 out m VD1 1\nH2 m 0 VD2 -1\n"
        "RSP inp_s inp {sense_r}\nRSN inn_s inn {sense_r}\n"
        "VIP inp_s 0 DC {vcm} AC 1\nVIN inn_s 0 DC {vcm}\n"
        ".control\nnoise v(out) VIP dec 20 1e3 1e11\nsetplot noise1\n"
        "wrdata noise.dat inoise_spectrum\necho SLATE_DONE\n.endc\n", top=TOP)


def dyn_deck(netlist) -> str:
    """Alternating -1 mV / +1 mV: resolve time, tau, t_int and kickback (inputs through R_s)."""
    pts = []
    for k in range(8):
        v = 1e-3 if k % 2 else -1e-3
        pts += [(k * 4e-9, v), (k * 4e-9 + 3.9e-9, v)]
    pwl_p = " ".join(f"{t:.5g} {{vcm+{v / 2:.6g}}}" for t, v in pts)
    pwl_n = " ".join(f"{t:.5g} {{vcm-{v / 2:.6g}}}" for t, v in pts)
    return _common(netlist, False) + (
        f"VIP inp_s 0 PWL({pwl_p})\nVIN inn_s 0 PWL({pwl_n})\n"
        ".control\ntran 2p 32n\nlinearize v(q) v(clk) v(xcmp.a) v(xcmp.b) v(inp) v(inn) v(inp_s) v(inn_s)\n"
        "wrdata dyn.dat v(q) v(clk) v(xcmp.a) v(xcmp.b) v(inp) v(inn) v(inp_s) v(inn_s)\necho SLATE_DONE\n.endc\n")


TN_STEP = 20e-12    # trnoise deck: time step (at the offset ramps' 50 ps the check read ~15 % more noise)
T_CLK_TN = 0.1e-9   # trnoise deck: clock rises 0.1 ns after each trnoise sample point (period 4 ns)


def trnoise_deck(netlist, sigma: float, vin: float) -> str:
    """trnoise draws a new value every 4 ns and interpolates linearly; the clock rises T_CLK_TN after each
    draw, so the comparator integrates the noise at u = (T_CLK_TN + t_int/2)/4 ns between two independent
    draws: its rms there is sigma sqrt((1-u)^2 + u^2) (see tn_factor)."""
    return _common(netlist, False).replace(
        "VCLK clk 0 PULSE(0 {supply_a} {tclk/2} 50p 50p {tclk/2-50p} {tclk})",
        f"VCLK clk 0 PULSE(0 {{supply_a}} {T_CLK_TN:g} 50p 50p {{tclk/2-50p}} {{tclk}})") + (
        f"VIP inp_n 0 DC {{vcm+{vin / 2:.6g}}}\nVNZ inp_s inp_n DC 0 TRNOISE({sigma:.6g} 4n 0 0)\n"
        f"VIN inn_s 0 DC {{vcm-{vin / 2:.6g}}}\n.option seed=4242\n"
        f".control\ntran {TN_STEP:g} {N_NOISE * 4e-9:.5g}\nlinearize v(q)\nwrdata tn.dat v(q)\necho SLATE_DONE\n.endc\n")


def analyse_dyn(d: Path, vdda: float) -> dict:
    a = np.loadtxt(d / "dyn.dat")
    t = a[:, 0]
    q, clk, va, vb, vp, vn, vps, vns = (a[:, 2 * i + 1] for i in range(8))
    out = {"t_resolve_s": [], "tau_s": [], "t_int_s": [], "kick_diff_mV": 0.0, "kick_cm_mV": 0.0}
    for k in range(1, 8):
        t_edge = k * 4e-9 + 2e-9
        m = (t >= t_edge) & (t < t_edge + 2e-9)
        want_high = k % 2 == 1
        qq = q[m] if want_high else vdda - q[m]
        tt = t[m]
        cross = np.nonzero(qq > vdda / 2)[0]
        out["t_resolve_s"].append(float(tt[cross[0]] - t_edge) if len(cross) else float("inf"))
        diff = np.abs(va[m] - vb[m])
        i1, i2 = np.nonzero(diff > 0.05)[0], np.nonzero(diff > 0.5)[0]
        if len(i1) and len(i2) and i2[0] > i1[0]:
            out["tau_s"].append(float((tt[i2[0]] - tt[i1[0]]) / math.log(0.5 / 0.05)))
        cm = (va[m] + vb[m]) / 2
        j = np.nonzero(cm < vdda - 0.7)[0]
        if len(j):
            out["t_int_s"].append(float(tt[j[0]] - t_edge))
        mk = (t >= k * 4e-9) & (t < (k + 1) * 4e-9)
        out["kick_diff_mV"] = max(out["kick_diff_mV"], float(np.max(np.abs((vp - vn)[mk] - (vps - vns)[mk]))) * 1e3)
        out["kick_cm_mV"] = max(out["kick_cm_mV"], float(np.max(np.abs(((vp + vn) - (vps + vns))[mk] / 2))) * 1e3)
    return out


def trnoise_check(tdirs: dict, prefix: str, sigma_n: float, t_int: float) -> dict:
    """The trnoise runs at 0 and 1 sigma_n above the offset: the rms the decisions see, against sigma_n."""
    probs = []
    for lvl in (0, 1):
        a = np.loadtxt(tdirs[f"{prefix}/tn{lvl}"] / "tn.dat")
        dec = np.array([np.interp(k * 4e-9 + T_CLK_TN + 1.8e-9, a[:, 0], a[:, 1])
                        for k in range(1, N_NOISE - 1)]) > 0.9
        probs.append(min(max(dec.mean(), 0.5 / N_NOISE), 1 - 0.5 / N_NOISE))
    z0, z1 = norm.ppf(probs[0]), norm.ppf(probs[1])
    u = (T_CLK_TN + t_int / 2) / 4e-9
    tn_factor = math.sqrt((1 - u) ** 2 + u ** 2)
    # inputs differ by sigma_n between the two runs: sigma seen = sigma_n / (z1 - z0); the trnoise source
    # should give sigma_n * tn_factor at the decision
    sigma_tr = sigma_n / (z1 - z0) / tn_factor if z1 > z0 else float("inf")
    return {"sigma_in_mV": sigma_n * 1e3, "p_at_0": probs[0], "p_at_sigma": probs[1],
            "sigma_measured_mV": sigma_tr * 1e3, "decisions": N_NOISE - 1,
            "agree_pct": abs(sigma_tr / sigma_n - 1) * 100}


def measure(corners: list[str], n_mc: int, root: Path = RESULTS, design_root: Path = DESIGN_RESULTS,
            view: str = "schematic", netlist: Path | None = None, trnoise: bool = True) -> dict:
    """trnoise: run the trnoise check (design check cmp_noise_agree, schematic view); no spec row reads it."""
    spec = sp.load()
    z = sizing.params()
    seeds = spec.mc_seeds(n_mc)
    coarse = ramp_points(0.0, V_RANGE, DV_COARSE)
    ramp = ramp_deck(netlist, False, coarse)
    tags = ["nom"] + [f"mc{s}" for s in seeds]
    runs = []
    for c in corners:
        cn = spec.corner(c)
        runs += [ngspice.Run(f"cmp/{view}/{c}/noise", noise_deck(), cn, klu=False),
                 ngspice.Run(f"cmp/{view}/{c}/dyn", dyn_deck(netlist), cn),
                 ngspice.Run(f"cmp/{view}/{c}/nomc", ramp, cn)]
        runs += [ngspice.Run(f"cmp/{view}/{c}/mc{s}c", ramp, cn, seed=s, klu=False) for s in seeds]
    dirs = ngspice.run_many(runs, BUILD / "sim", "cmp offset, coarse")
    fine, runs = {}, []
    for c in corners:
        cn = spec.corner(c)
        for tag, s in zip(tags, [None] + list(seeds)):
            vin = ramp_points(offset_from(dirs[f"cmp/{view}/{c}/{tag}c"], coarse), HALF_FINE, DV_FINE)
            fine[(c, tag)] = vin
            runs.append(ngspice.Run(f"cmp/{view}/{c}/{tag}", ramp_deck(netlist, False, vin), cn, seed=s, klu=False))
            if s is not None:
                runs.append(ngspice.Run(f"cmp/{view}/{c}/{tag}b", ramp_deck(netlist, True, vin), cn, seed=s,
                                        klu=False))
    dirs.update(ngspice.run_many(runs, BUILD / "sim", "cmp offset, fine"))
    out, tn_runs, pre = {}, [], {}
    for c in corners:
        cn = spec.corner(c)
        dyn = analyse_dyn(dirs[f"cmp/{view}/{c}/dyn"], cn.vdda)
        t_int = float(np.median(dyn["t_int_s"]))
        nz = np.loadtxt(dirs[f"cmp/{view}/{c}/noise"] / "noise.dat")
        f, s = nz[:, 0], nz[:, 1]
        b_n = 1 / (2 * t_int)
        m = (f >= F_MIN) & (f <= b_n)
        sigma_n = float(math.sqrt(np.trapezoid(s[m] ** 2, f[m])))
        offs = [offset_from(dirs[f"cmp/{view}/{c}/mc{s}"], fine[(c, f"mc{s}")]) for s in seeds]
        offs_b = [offset_from(dirs[f"cmp/{view}/{c}/mc{s}b"], fine[(c, f"mc{s}")]) for s in seeds]
        pre[c] = {"dyn": dyn, "t_int": t_int, "sigma_n": sigma_n, "b_n": b_n, "offs": offs, "offs_b": offs_b,
                  "nominal_offset": offset_from(dirs[f"cmp/{view}/{c}/nom"], fine[(c, "nom")])}
        for lvl in ((0.0, 1.0) if trnoise else ()):
            tn_runs.append(ngspice.Run(f"cmp/{view}/{c}/tn{int(lvl)}",
                                       trnoise_deck(netlist, sigma_n, lvl * sigma_n + pre[c]["nominal_offset"]), cn))
    tdirs = ngspice.run_many(tn_runs, BUILD / "sim", "cmp trnoise") if tn_runs else {}
    for c in corners:
        p = pre[c]
        tn = trnoise_check(tdirs, f"cmp/{view}/{c}", p["sigma_n"], p["t_int"]) if trnoise else None
        offs = np.array(p["offs"])
        meas = {"cmp_noise": {"value": p["sigma_n"] * 1e3},
                "cmp_resolve_time": {"value": max(p["dyn"]["t_resolve_s"]) * 1e9}}
        if len(offs):
            rms = float(np.sqrt(np.mean(offs ** 2)))
            shifts = np.abs(np.array(p["offs_b"]) - offs)
            meas["cmp_offset_sigma"] = {"value": rms * 1e3, "samples": (offs * 1e3).tolist()}
            meas["cmp_bounce_shift"] = {"value": float(shifts.max()) * 1e3, "samples": (shifts * 1e3).tolist()}
        extra = {"offset_mean_mV": float(offs.mean() * 1e3) if len(offs) else None,
                 "offset_std_mV": float(offs.std(ddof=1) * 1e3) if len(offs) > 1 else None,
                 "nominal_offset_mV": p["nominal_offset"] * 1e3, "t_int_ps": p["t_int"] * 1e12,
                 "noise_bandwidth_Hz": p["b_n"], "tau_ps": float(np.median(p["dyn"]["tau_s"]) * 1e12),
                 "t_resolve_ps": [x * 1e12 for x in p["dyn"]["t_resolve_s"]],
                 "kickback_diff_mV": p["dyn"]["kick_diff_mV"], "kickback_cm_mV": p["dyn"]["kick_cm_mV"],
                 "trnoise": tn}
        f = results.write("cmp", view, c, "short", meas, extra, seeds or None, root=root)
        agree = tn["agree_pct"] if tn else None
        if tn:
            results.write("cmp", view, c, "short", {"cmp_noise_agree": {"value": agree}}, root=design_root)
        out[c] = {"file": f, "meas": meas, "extra": extra, "noise_agree_pct": agree}
        print(f"cmp {view} {c}: offset rms {meas.get('cmp_offset_sigma', {}).get('value', float('nan')):.2f} mV "
              f"(mean {extra['offset_mean_mV'] if extra['offset_mean_mV'] is not None else float('nan'):.2f}), noise "
              f"{meas['cmp_noise']['value']:.3f} mV rms ("
              + (f"trnoise check {tn['sigma_measured_mV']:.3f} mV, {agree:.0f} %" if tn else "trnoise check not run")
              + "), "
              f"resolve {meas['cmp_resolve_time']['value']*1e3:.0f} ps, tau {extra['tau_ps']:.1f} ps, t_int "
              f"{extra['t_int_ps']:.0f} ps, kickback {extra['kickback_diff_mV']:.2f} mV diff / "
              f"{extra['kickback_cm_mV']:.1f} mV cm, bounce shift {meas.get('cmp_bounce_shift', {}).get('value', float('nan')):.3f} mV")
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="benches.cmp.run")
    ap.add_argument("--corners", default="tt,ss,ff")
    ap.add_argument("--mc", type=int, default=None)
    ap.add_argument("--results", type=Path, default=RESULTS)
    ap.add_argument("--view", default="schematic", choices=["schematic", "extracted"],
                    help="results view; 'extracted' simulates the layout's parasitic netlist (slate.bench VIEWS)")
    ap.add_argument("--netlist", type=Path, default=None,
                    help="a netlist with the cmp_strongarm subcircuit instead of the view's (experiments)")
    a = ap.parse_args(argv)
    if a.netlist is None and a.view != "schematic":
        a.netlist = bench.dut_netlist(TOP, a.view)          # exits with a message when it was not built
    if a.netlist is not None and not a.netlist.is_file():
        print(f"error: {a.netlist} not found (build it: make layout-cal)", file=sys.stderr)
        return 2
    if a.netlist is not None:
        a.netlist = a.netlist.resolve()
    try:
        spec = sp.load()
        corners = a.corners.split(",")
        for c in corners:
            spec.corner(c)
    except sp.SpecError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    try:
        measure(corners, spec.mc_samples if a.mc is None else a.mc, a.results, view=a.view, netlist=a.netlist,
                trnoise=a.view == "schematic")
    except ngspice.SimError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
