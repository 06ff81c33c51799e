"""Comparator benches: offset (Monte Carlo), noise (.noise -> trnoise, checked), resolution of 1 mV,
regeneration time constant, kickback, and offset shift under a clock-synchronous 100 mV supply bounce.

    python -m benches.cmp.run [--corners tt,ss,ff] [--mc 30] [--results DIR] [--view extracted] [--netlist FILE]

DUT: `cmp_strongarm` (xschem netlist). Bench elements: VDDA (and the bounce), the clock at f_s (evaluate
while high), the inputs at the sense common mode V_cm = VDDA - 16 I_u R_s, each through the sense resistance
R_s (the source impedance the comparator sees in the calibration loop), the input ramp, and the noise source.

The inputs hang from the comparator's VDDA like the sense resistors in `cal`, so a VDDA bounce moves them too.
Offset: a successive approximation inside one ngspice run per seed (the control script alters the two DC
input sources between short transients): each step simulates two clock periods from the operating point
and reads the decision of the second rising edge (the first decision after the operating point is the
latch's start-up, not a comparison); N_SAR steps halve +-V_RANGE down to 2 V_RANGE / 2^N_SAR. The offset is
the input where the decision flips ('1' above it). cmp_offset_sigma = the sample standard deviation of the 30
seeds' offsets (spec.toml's "sigma"); their rms about zero, which holds a systematic offset too, is reported
beside it (extra.offset_rms_mV). Bounce: the same search again in
the same run with VDDA and VSSA both lifted 100 mV for 0.3 ns (0.1 ns edges) at every rising clock edge
(series pulse sources, zero until altered); cmp_bounce_shift = worst |shift| over seeds.
Noise: `.noise` of the integration phase (noise_deck) gives the input-referred density; integrated from
F_MIN to B_n = 1 / (2 t_int), t_int from the nominal transient (clock edge to the latch PMOS turning on).
The bench then drives transient noise of that rms into INP, one value per clock period, at two DC inputs
(the offset -+ sigma_n) and checks that the decision statistics return that rms (design check
cmp_noise_agree, tolerance in analysis/checks.toml). ngspice 45's TRNOISE ignores every seed, so the source
is its equivalent written from a seeded draw: a PWL through one Gaussian value per 4 ns, linear between
them, as TRNOISE(sigma 4n 0 0) would make it (tn_source); slate.ngspice refuses a deck with TRNOISE.
Resolve: +1 mV after -1 mV (the output must change), clock edge (50 %) to Q at VDDA/2; tau from the
exponential growth of |V(A) - V(B)| between 50 and 500 mV.
"""
from __future__ import annotations

import argparse
import math
import re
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
# Offset by successive approximation: +-V_RANGE (8 sigma of the hand-analysis offset; a half-width input
# device still lands inside) halved N_SAR times: 7.8 uV resolution. A search that ends at an edge of the range
# reports 2 V_RANGE with that sign (beyond the range: shows as a failure, never hides).
V_RANGE, N_SAR = 32e-3, 13
T_BEFORE_FALL = 0.2e-9      # a step's decision is read this long before the clock's second falling edge
# Decisions per noise run: the check is statistical (its 1-sigma spread near 7 % with 800 decisions); the
# draw is seeded (TN_SEED and the run's name), so a rerun gives the same decisions.
N_NOISE = 800
TN_SEED = 4242
# Noise below F_MIN (f_s / 1000: slower than a calibration measurement of ~1000 decisions) is offset drift,
# which the calibration's input swap removes; it is not counted as decision noise.
F_MIN = 250e3
DESIGN_RESULTS = BUILD / "design_checks"


# clock-synchronous bounce of VDDA and VSSA together: BOUNCE_V for 0.3 ns (0.1 ns edges) at every rising
# clock edge (t0 = half a clock period, period tc); pulse arguments as ngspice's PULSE and alter take them
BOUNCE_V = 0.1
BOUNCE_PULSE = "0 {amp} {t0} 100p 100p 300p {tc}"


def _common(netlist: Path | None, bounce_sources: bool = False) -> str:
    """Bench elements around the DUT. bounce_sources: VDDA and VSSA each through a series pulse source at zero,
    which the SAR deck alters to the clock-synchronous bounce."""
    idle = BOUNCE_PULSE.format(amp=0, t0="{tclk/2}", tc="{tclk}")
    sup = ("VDDA vdda 0 {supply_a}\nVSSA vssa 0 0\n" if not bounce_sources else
           "VDDA vdda0 0 {supply_a}\nVSSA vssa0 0 0\n"
           f"VBA vdda vdda0 PULSE({idle})\nVBS vssa vssa0 PULSE({idle})\n")
    # chgtol 1e-16 (default 1e-14): with the input held at the offset the latch sits near metastability,
    # and the default charge tolerance let the time step collapse there (seen in the trnoise runs)
    txt = (".include sizing_params.spice\n.include dut.spice\n.option chgtol=1e-16\n"
           ".param tclk={1/timing_f_s} vcm={supply_a-16*unit_i_unit*sense_r}\n" + sup +
           "VCLK clk 0 PULSE(0 {supply_a} {tclk/2} 50p 50p {tclk/2-50p} {tclk})\n"
           "RSP inp_s inp {sense_r}\nRSN inn_s inn {sense_r}\n"
           "XCMP clk inp inn vdda vssa q qb cmp_strongarm\n")
    txt = bench.resolve(txt, top=TOP)
    if netlist is not None:
        txt = txt.replace(str(NETLIST_DIR / f"{TOP}.spice"), str(netlist))
    return txt


def _sar_loop(tag: str, vsn: float, f_s: float) -> str:
    """Control-language successive approximation of the differential input at which the decision flips. Each
    step: two clock periods from the operating point (rising edges at 1/2 and 3/2 periods); the decision of the
    second is read just before its falling edge."""
    t_sar, t_read = 2 / f_s, 2 / f_s - T_BEFORE_FALL
    return f"""let lo = {-V_RANGE:g}
let hi = {V_RANGE:g}
let k = 0
while k < {N_SAR}
  let mid = (lo + hi) / 2
  let vp = {vsn:.9g} + mid / 2
  let vn = {vsn:.9g} - mid / 2
  alter VIP dc = vp
  alter VIN dc = vn
  tran 50p {t_sar:g}
  meas tran qv FIND v(q) AT={t_read:g}
  echo SAR_STEP {tag} $&k $&mid $&qv
  if qv > 0.9
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let k = k + 1
end
echo SAR_RESULT {tag} $&lo $&hi
"""


def sar_deck(netlist, bounce: bool = True) -> str:
    """One run per seed: the offset search, then (bounce) the same search under the clock-synchronous bounce.
    The inputs are the sense nodes: I R below the comparator's own VDDA (they move with a VDDA bounce)."""
    z = sizing.params()
    vsn = -16 * z["unit_i_unit"] * z["sense_r"]
    ctl = _sar_loop("offset", vsn, z["timing_f_s"])
    if bounce:
        on = BOUNCE_PULSE.format(amp=f"{BOUNCE_V:g}", t0=f"{0.5 / z['timing_f_s']:g}", tc=f"{1 / z['timing_f_s']:g}")
        ctl += (f"alter @VBA[pulse] = [ {on} ]\nalter @VBS[pulse] = [ {on} ]\n"
                + _sar_loop("bounce", vsn, z["timing_f_s"]))
    return _common(netlist, bounce_sources=bounce) + (f"VIP inp_s vdda DC {vsn:.9g}\nVIN inn_s vdda DC {vsn:.9g}\n"
                                      f".control\n{ctl}echo SLATE_DONE\n.endc\n")


# Offset model check (schematic): one latch device's threshold moved by SENS_DV (the kit's per-instance delvto,
# read and altered in the control script), the offset searched again; d(offset)/d(Vth) against the hand
# analysis's sensitivity (sizing table, comparator.offset_model), design check cmp_sens_agree.
SENS_DV = 5e-3
SENS_DEVICES = {"latch_n": ("xmm3", "nfet_01v8"), "latch_p": ("xmm5", "pfet_01v8")}


def sens_deck(netlist, inst: str, model: str) -> str:
    d = sar_deck(netlist, bounce=False)
    par = f"@m.xcmp.{inst}.msky130_fd_pr__{model}[delvto]"
    return d.replace(".control\n", f".control\nlet dvt0 = {par}\nalter {par} = dvt0 + {SENS_DV:g}\n", 1)


_SAR = re.compile(r"^SAR_RESULT (\w+) (\S+) (\S+)\s*$", re.M)


def sar_results(d: Path) -> dict[str, float]:
    """The flip point of each search in a run folder's output (V); a search that ended at an edge of the range
    reports 2 V_RANGE with that sign."""
    out = {}
    text = "".join((d / f).read_text(errors="replace") for f in ("deck.log", "stdout.txt") if (d / f).is_file())
    res = 2 * V_RANGE / 2 ** N_SAR
    for tag, lo, hi in _SAR.findall(text):
        lo, hi = float(lo), float(hi)
        if hi >= V_RANGE - res / 2:
            out[tag] = 2 * V_RANGE
        elif lo <= -V_RANGE + res / 2:
            out[tag] = -2 * V_RANGE
        else:
            out[tag] = (lo + hi) / 2
    if "offset" not in out:
        raise ngspice.SimError(f"{d}: no SAR_RESULT in the ngspice output")
    return out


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
    return _common(netlist) + (
        f"VIP inp_s 0 PWL({pwl_p})\nVIN inn_s 0 PWL({pwl_n})\n"
        ".control\ntran 2p 32n\nlinearize v(q) v(clk) v(xcmp.a) v(xcmp.b) v(inp) v(inn) v(inp_s) v(inn_s)\n"
        "wrdata dyn.dat v(q) v(clk) v(xcmp.a) v(xcmp.b) v(inp) v(inn) v(inp_s) v(inn_s)\necho SLATE_DONE\n.endc\n")


TN_STEP = 20e-12    # noise deck: time step (at the offset ramps' 50 ps the check read ~15 % more noise)
T_CLK_TN = 0.1e-9   # noise deck: clock rises 0.1 ns after each noise sample point (period 4 ns)
TN_PERIOD = 4e-9    # one noise value per clock period


def tn_source(name: str, sigma: float, seed_text: str) -> str:
    """A PWL voltage source through N_NOISE + 1 Gaussian values of rms `sigma`, one every TN_PERIOD, linear
    between them: TRNOISE(sigma 4n 0 0) as a seeded draw (numpy, seeded by TN_SEED and `seed_text`)."""
    rng = np.random.default_rng([TN_SEED, *seed_text.encode()])
    v = rng.normal(0.0, sigma, N_NOISE + 1)
    pts = [f"{k * TN_PERIOD:.6g} {x:.6g}" for k, x in enumerate(v)]
    rows = [" ".join(pts[i:i + 8]) for i in range(0, len(pts), 8)]
    return f"{name} PWL(\n+ " + "\n+ ".join(rows) + ")\n"


def trnoise_deck(netlist, sigma: float, vin: float, seed_text: str) -> str:
    """The noise source takes a new value every 4 ns and interpolates linearly; the clock rises T_CLK_TN after
    each value, so the comparator integrates the noise at u = (T_CLK_TN + t_int/2)/4 ns between two
    independent values: its rms there is sigma sqrt((1-u)^2 + u^2) (see tn_factor)."""
    return _common(netlist).replace(
        "VCLK clk 0 PULSE(0 {supply_a} {tclk/2} 50p 50p {tclk/2-50p} {tclk})",
        f"VCLK clk 0 PULSE(0 {{supply_a}} {T_CLK_TN:g} 50p 50p {{tclk/2-50p}} {{tclk}})") + (
        f"VIP inp_n 0 DC {{vcm+{vin / 2:.6g}}}\n" + tn_source("VNZ inp_s inp_n", sigma, seed_text) +
        f"VIN inn_s 0 DC {{vcm-{vin / 2:.6g}}}\n"
        f".control\ntran {TN_STEP:g} {(N_NOISE - 0.5) * TN_PERIOD:.5g}\nlinearize v(q)\nwrdata tn.dat v(q)\necho SLATE_DONE\n.endc\n")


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


# trnoise check input levels, in sigma_n about the nominal offset: symmetric, so that the two decision
# probabilities (~0.16 and ~0.84) are 2 sigma apart (half the relative spread of levels 0 and +1 at the same
# number of decisions: ~4 % instead of ~7 % 1-sigma); an offset estimate error cancels in the difference
TN_LEVELS = (-1, 1)


def trnoise_check(tdirs: dict, prefix: str, sigma_n: float, t_int: float) -> dict:
    """The trnoise runs at -1 and +1 sigma_n about the offset: the rms the decisions see, against sigma_n."""
    probs = []
    for lvl in TN_LEVELS:
        a = np.loadtxt(tdirs[f"{prefix}/tn{lvl:+d}"] / "tn.dat")
        dec = np.array([np.interp(k * TN_PERIOD + T_CLK_TN + 1.8e-9, a[:, 0], a[:, 1])
                        for k in range(1, N_NOISE - 1)]) > 0.9
        probs.append(min(max(dec.mean(), 0.5 / N_NOISE), 1 - 0.5 / N_NOISE))
    z0, z1 = norm.ppf(probs[0]), norm.ppf(probs[1])
    u = (T_CLK_TN + t_int / 2) / TN_PERIOD
    tn_factor = math.sqrt((1 - u) ** 2 + u ** 2)
    # inputs differ by (TN_LEVELS[1] - TN_LEVELS[0]) sigma_n between the two runs: sigma seen = that over
    # (z1 - z0); the trnoise source should give sigma_n * tn_factor at the decision
    span = (TN_LEVELS[1] - TN_LEVELS[0]) * sigma_n
    sigma_tr = span / (z1 - z0) / tn_factor if z1 > z0 else float("inf")
    return {"sigma_in_mV": sigma_n * 1e3, "levels_sigma": list(TN_LEVELS), "p_at_levels": probs,
            "sigma_measured_mV": sigma_tr * 1e3, "decisions": N_NOISE - 1,
            "agree_pct": abs(sigma_tr / sigma_n - 1) * 100}


def measure(corners: list[str], n_mc: int, root: Path = RESULTS, design_root: Path = DESIGN_RESULTS,
            view: str = "schematic", netlist: Path | None = None, trnoise: bool = True, form: str = "short",
            sim_root: Path = BUILD / "sim", sens: bool = False) -> dict:
    """trnoise: run the trnoise check (design check cmp_noise_agree, schematic view); no spec row reads it.
    sens: run the latch-sensitivity check (design check cmp_sens_agree, schematic view).
    sim_root: where the run folders go (a planted-fault run keeps out of the bench's own)."""
    spec = sp.load()
    seeds = spec.mc_seeds(n_mc)
    runs = []
    for c in corners:
        cn = spec.corner(c)
        runs += [ngspice.Run(f"cmp/{view}/{c}/noise", noise_deck(), cn, klu=False),
                 ngspice.Run(f"cmp/{view}/{c}/dyn", dyn_deck(netlist), cn),
                 ngspice.Run(f"cmp/{view}/{c}/nom", sar_deck(netlist, bounce=False), cn, klu=False)]
        runs += [ngspice.Run(f"cmp/{view}/{c}/mc{s}", sar_deck(netlist), cn, seed=s, klu=False) for s in seeds]
        if sens:
            runs += [ngspice.Run(f"cmp/{view}/{c}/sens_{k}", sens_deck(netlist, *v), cn, klu=False)
                     for k, v in SENS_DEVICES.items()]
    dirs = ngspice.run_many(runs, sim_root, "cmp offset (SAR)")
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
        sar = [sar_results(dirs[f"cmp/{view}/{c}/mc{s}"]) for s in seeds]
        pre[c] = {"dyn": dyn, "t_int": t_int, "sigma_n": sigma_n, "b_n": b_n,
                  "offs": [r["offset"] for r in sar], "offs_b": [r["bounce"] for r in sar],
                  "nominal_offset": sar_results(dirs[f"cmp/{view}/{c}/nom"])["offset"]}
        if sens:
            pre[c]["sens"] = {k: abs(sar_results(dirs[f"cmp/{view}/{c}/sens_{k}"])["offset"]
                                     - pre[c]["nominal_offset"]) / SENS_DV for k in SENS_DEVICES}
        for lvl in (TN_LEVELS if trnoise else ()):
            name = f"cmp/{view}/{c}/tn{lvl:+d}"
            tn_runs.append(ngspice.Run(name, trnoise_deck(netlist, sigma_n, lvl * sigma_n + pre[c]["nominal_offset"],
                                                          name), cn))
    tdirs = ngspice.run_many(tn_runs, sim_root, "cmp trnoise") if tn_runs else {}
    if sens:
        z = sizing.params()
        hand = {k: z[f"comparator_offset_model_sens_{k}"] for k in SENS_DEVICES}
    for c in corners:
        p = pre[c]
        tn = trnoise_check(tdirs, f"cmp/{view}/{c}", p["sigma_n"], p["t_int"]) if trnoise else None
        offs = np.array(p["offs"])
        meas = {"cmp_noise": {"value": p["sigma_n"] * 1e3},
                "cmp_resolve_time": {"value": max(p["dyn"]["t_resolve_s"]) * 1e9}}
        rms = float(np.sqrt(np.mean(offs ** 2))) if len(offs) else None
        if len(offs) > 1:
            # the row's statistic (spec.toml: "sigma", the sample standard deviation, n - 1); the rms about
            # zero, which holds the systematic offset too, is reported beside it (extra.offset_rms_mV)
            shifts = np.abs(np.array(p["offs_b"]) - offs)
            meas["cmp_offset_sigma"] = {"value": float(offs.std(ddof=1)) * 1e3, "samples": (offs * 1e3).tolist()}
            meas["cmp_bounce_shift"] = {"value": float(shifts.max()) * 1e3, "samples": (shifts * 1e3).tolist()}
        extra = {"offset_mean_mV": float(offs.mean() * 1e3) if len(offs) else None,
                 "offset_std_mV": float(offs.std(ddof=1) * 1e3) if len(offs) > 1 else None,
                 "offset_rms_mV": rms * 1e3 if rms is not None else None,
                 "nominal_offset_mV": p["nominal_offset"] * 1e3, "t_int_ps": p["t_int"] * 1e12,
                 "noise_bandwidth_Hz": p["b_n"], "tau_ps": float(np.median(p["dyn"]["tau_s"]) * 1e12),
                 "t_resolve_ps": [x * 1e12 for x in p["dyn"]["t_resolve_s"]],
                 "kickback_diff_mV": p["dyn"]["kick_diff_mV"], "kickback_cm_mV": p["dyn"]["kick_cm_mV"],
                 "trnoise": tn}
        dchk = {}
        if sens:
            extra["latch_sensitivity"] = {"measured": p["sens"], "hand": hand, "dv_V": SENS_DV}
            # the NMOS latch carries the model (the PMOS term is a few percent of it): held within the tolerance
            dchk["cmp_sens_agree"] = {"value": abs(p["sens"]["latch_n"] / hand["latch_n"] - 1) * 100}
        crun = results.runs_under(dirs, f"cmp/{view}/{c}/") + results.runs_under(tdirs, f"cmp/{view}/{c}/")
        f = results.write("cmp", view, c, form, meas, extra, seeds or None, root=root, runs=crun)
        agree = tn["agree_pct"] if tn else None
        if tn:
            dchk["cmp_noise_agree"] = {"value": agree}
        if dchk:
            results.write("cmp", view, c, form, dchk, root=design_root, runs=crun)
        out[c] = {"file": f, "meas": meas, "extra": extra, "noise_agree_pct": agree}
        print(f"cmp {view} {c}: offset sigma {meas.get('cmp_offset_sigma', {}).get('value', float('nan')):.2f} mV "
              f"(rms {rms * 1e3 if rms is not None else float('nan'):.2f}, mean {extra['offset_mean_mV'] if extra['offset_mean_mV'] is not None else float('nan'):.2f}), noise "
              f"{meas['cmp_noise']['value']:.3f} mV rms ("
              + (f"trnoise check {tn['sigma_measured_mV']:.3f} mV, {agree:.0f} %" if tn else "trnoise check not run")
              + "), "
              f"resolve {meas['cmp_resolve_time']['value']*1e3:.0f} ps, tau {extra['tau_ps']:.1f} ps, t_int "
              f"{extra['t_int_ps']:.0f} ps, kickback {extra['kickback_diff_mV']:.2f} mV diff / "
              f"{extra['kickback_cm_mV']:.1f} mV cm, bounce shift {meas.get('cmp_bounce_shift', {}).get('value', float('nan')):.3f} mV"
              + (f", latch sensitivity n {p['sens']['latch_n']:.3f} (hand {hand['latch_n']:.3f}) p "
                 f"{p['sens']['latch_p']:.4f}" if sens else ""))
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
    ap.add_argument("--form", choices=("short", "full"), default="short",
                    help="recorded with the results (the comparator benches are the same in both forms)")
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
                trnoise=a.view == "schematic", form=a.form, sens=a.view == "schematic" and a.netlist is None)
    except ngspice.SimError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
