"""rfdac_fft: coherent single-tone test. A digital sine x[n] = 255 sin(2 pi M n / N + phi) (magnitude + SIGN,
M prime to N) at f_s = 250 MS/s; the output around f_LO = 1 GHz is analysed over exactly N samples (also a
whole number of LO periods), after one record of settling.

    python -m benches.rfdac_fft.run [--corners tt,ss,ff] [--form short|full] [--dut full|core]

Reported per corner: each wanted sideband (f_LO +- f_bb, dBm into 100 ohm differential), their sum, LO
leakage (dBc), the largest other spur within f_LO +- f_s/2 and SFDR, with a PNG of the spectrum under
build/plots/. These are reported figures, not spec rows (the full-scale row is the CW full scale of
rfdac_static). Short form: N = 16, M = 3, the full chip at tt and the analog core (registers emulated) at
ss and ff; full form: N = 64, M = 7, the full chip at every corner.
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

HERE = REPO / "benches" / "rfdac_fft"
FORMS = {"short": {"N": 16, "M": 3, "dut": {"tt": "full", "ss": "core", "ff": "core"}},
         "full": {"N": 64, "M": 7, "dut": {"tt": "full", "ss": "full", "ff": "full"}}}
PHI = 0.3           # rad: keeps samples off exact zero crossings
PLOTS = BUILD / "plots"


def codes(n: int, m: int) -> list[tuple[int, int]]:
    x = [255 * math.sin(2 * math.pi * m * k / n + PHI) for k in range(n)]
    return [(min(255, int(round(abs(v)))), int(v < 0)) for v in x]


def spectrum(t, v, t0: float, span: float):
    mask = (t >= t0 - 1e-15) & (t < t0 + span - 1e-15)
    vv, tt = v[mask], t[mask]
    n = len(vv)
    spec = np.fft.rfft(vv) * 2 / n
    f = np.fft.rfftfreq(n, d=(tt[1] - tt[0]))
    return f, spec


def analyse(d: Path, z: dict, n: int, m: int, corner: str, view: str, dut: str) -> dict:
    a = np.loadtxt(d / "fft.dat")
    t, v = a[:, 0], a[:, 1] - a[:, 3]
    ts = 1 / z["timing_f_s"]
    span = n * ts
    t0 = tb.FIRST_CLK + tb.T_CQ + span
    f, s = spectrum(t, v, t0, span)
    df = 1 / span
    k_lo = int(round(z["timing_f_lo"] / df))
    p_dbm = lambda c: 10 * math.log10(max(abs(c) ** 2 / (2 * 2 * z["load_r_se"]), 1e-30) / 1e-3)  # noqa: E731
    up, lo = s[k_lo + m], s[k_lo - m]
    tone_w = (abs(up) ** 2 + abs(lo) ** 2) / (2 * 2 * z["load_r_se"])
    band = range(k_lo - n // 2 * (k_lo // (n * 4)) - n, k_lo + n + 1)
    band = [k for k in range(k_lo - int(z["timing_f_s"] / 2 / df), k_lo + int(z["timing_f_s"] / 2 / df) + 1)]
    spurs = {k: abs(s[k]) for k in band if k not in (k_lo + m, k_lo - m)}
    k_spur = max(spurs, key=spurs.get)
    carrier = max(abs(up), abs(lo))
    out = {"f_bb_Hz": m * df, "upper_dBm": p_dbm(up), "lower_dBm": p_dbm(lo),
           "tones_total_dBm": 10 * math.log10(tone_w / 1e-3),
           "lo_leak_dBc": 20 * math.log10(max(abs(s[k_lo]), 1e-15) / carrier),
           "worst_spur_offset_Hz": (k_spur - k_lo) * df, "worst_spur_dBc": 20 * math.log10(max(spurs[k_spur], 1e-15) / carrier),
           "sfdr_dB": -20 * math.log10(max(spurs[k_spur], 1e-15) / carrier), "dut": dut}
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        PLOTS.mkdir(parents=True, exist_ok=True)
        ref = 20 * np.log10(carrier)
        fig, ax = plt.subplots(figsize=(8, 3.5))
        sel = (f > 0.5e9) & (f < 1.5e9)
        ax.plot(f[sel] / 1e9, 20 * np.log10(np.maximum(np.abs(s[sel]), 1e-12)) - ref, lw=0.8)
        ax.set_xlabel("frequency (GHz)")
        ax.set_ylabel("dBc (re wanted tone)")
        ax.set_ylim(-120, 5)
        ax.set_title(f"rfdac_fft {view} {corner} ({dut}): N={n}, M={m}, SFDR {out['sfdr_dB']:.1f} dB")
        ax.grid(alpha=0.3)
        fig.tight_layout()
        png = PLOTS / f"rfdac_fft_{view}_{corner}.png"
        fig.savefig(png, dpi=110)
        plt.close(fig)
        out["plot"] = str(png)
    except ImportError:
        pass
    return out


def measure(corners: list[str], form: str = "short", root: Path = RESULTS, view: str = "schematic",
            dut_override: str | None = None) -> dict:
    spec = sp.load()
    z = sizing.params()
    fm = FORMS[form]
    n, m = fm["N"], fm["M"]
    seq = codes(n, m)
    ts = 1 / z["timing_f_s"]
    tstop = tb.FIRST_CLK + tb.T_CQ + 2 * n * ts
    ctl = (HERE / "rfdac_fft.control").read_text().replace("TSTOP", f"{tstop:.4g}")
    runs, duts = [], {}
    for c in corners:
        cn = spec.corner(c)
        dut = dut_override or fm["dut"][c]
        duts[c] = dut
        # two records: repeat the sequence (the registers load sample k at edge k)
        runs.append(ngspice.Run(f"rfdac_fft/{view}/{c}", tb.deck(dut, cn, seq + seq + seq[:1], ctl, z["timing_f_s"],
                                                                view=view), cn))
    dirs = ngspice.run_many(runs, BUILD / "sim", "rfdac_fft")
    out = {}
    for c in corners:
        r = analyse(dirs[f"rfdac_fft/{view}/{c}"], z, n, m, c, view, duts[c])
        out[c] = r
        results.write("rfdac_fft", view, c, form, {}, r, root=root, runs=[dirs[f"rfdac_fft/{view}/{c}"]])
        print(f"rfdac_fft {view} {c} ({duts[c]}): f_bb {r['f_bb_Hz']/1e6:.2f} MHz, tones {r['upper_dBm']:.2f} / "
              f"{r['lower_dBm']:.2f} dBm (sum {r['tones_total_dBm']:.2f}), LO leak {r['lo_leak_dBc']:.1f} dBc, "
              f"SFDR {r['sfdr_dB']:.1f} dB (spur at {r['worst_spur_offset_Hz']/1e6:+.1f} MHz)")
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="benches.rfdac_fft.run")
    ap.add_argument("--corners", default="tt,ss,ff")
    ap.add_argument("--form", choices=sorted(FORMS), default="short")
    ap.add_argument("--dut", choices=("full", "core"), default=None, help="override the form's DUT choice")
    ap.add_argument("--results", type=Path, default=RESULTS)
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
        measure(corners, a.form, a.results, view=a.view, dut_override=a.dut)
    except ngspice.SimError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
