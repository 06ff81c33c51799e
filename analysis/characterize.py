"""Small ngspice characterisation runs of the devices we use, at each corner.

What the model files cannot give directly (gm/Id, Vdsat, fT, current density, gate capacitance, switch
on-resistance at our lengths, corners and temperatures) comes from DC sweeps of one device per
(model, L): Vgs from 0 to the corner's VDDA at |Vds| = VDDA/2 (saturation data) and at |Vds| = 10 mV
(on-resistance). Results: build/char/<corner>.json, read by analysis/hand.py through `load()`.

    python -m analysis.characterize [--corners tt,ss,ff]
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from slate import ngspice, spec as sp  # noqa: E402
from slate.fsutil import write_json_atomic  # noqa: E402
from slate.paths import BUILD  # noqa: E402

CHAR_DIR = BUILD / "char"
W_CHAR = 1.0            # um; results are normalised per um of width
STEP = 0.01             # V
# (model, L um): every device/length the sizing table uses must be here
DEVICES = [
    ("nfet_01v8", 0.15), ("nfet_01v8", 0.25), ("nfet_01v8", 0.5), ("nfet_01v8", 1.0), ("nfet_01v8", 2.0),
    ("nfet_01v8_lvt", 0.15), ("nfet_01v8_lvt", 0.5),
    ("pfet_01v8", 0.15), ("pfet_01v8", 0.25), ("pfet_01v8", 0.5), ("pfet_01v8", 1.0),
]
PARAMS = ("id", "gm", "gds", "vth", "vdsat", "cgg")
EDGE_VDS = 0.45         # V: a tail near the edge of saturation (its output conductance matters there)
VSB = (0.0, 0.5, 1.0, 1.5) # source-bulk reverse bias: stacked devices (sign pair, quad) sit well above VSSA


def key(model: str, L: float) -> str:
    return f"{model}_L{L:g}"


def _deck(corner: sp.Corner, pol: str) -> str:
    """One deck per polarity: all devices of that polarity share the swept gate source."""
    sgn = 1 if pol == "n" else -1
    devs = [(m, L) for m, L in DEVICES if m.startswith(pol)]
    lines, saves, cols = [], [], []
    for j, vsb in enumerate(VSB):
        lines.append(f"vb{j} b{j} 0 {-sgn * vsb}")
    for i, (m, L) in enumerate(devs):
        for j, vsb in enumerate(VSB):
            for kind, vds in (("sat", corner.vdda / 2), ("lin", 0.01), ("edge", EDGE_VDS)):
                x = f"x{kind}{i}_{j}"
                lines.append(f"{x} d{kind}{i}_{j} g 0 b{j} sky130_fd_pr__{m} w={W_CHAR} l={L} nf=1")
                lines.append(f"vd{kind}{i}_{j} d{kind}{i}_{j} 0 {sgn * vds}")
                inst = f"@m.{x}.msky130_fd_pr__{m}"
                ps = PARAMS if kind == "sat" else ("id",) if kind == "lin" else ("id", "gds")
                for p in ps:
                    saves.append(f"{inst}[{p}]")
                    cols.append(f"{key(m, L)}|{j}|{kind}|{p}")
    stop = sgn * corner.vdda
    body = "\n".join(lines) + f"\nvg g 0 0\n.save {' '.join(saves)}\n.control\n" \
        f"dc vg 0 {stop:.4f} {sgn * STEP}\nwrdata char.txt {' '.join(saves)}\n{ngspice.END_MARKER}\n.endc\n"
    return body, cols


def run(corners: list[str]) -> dict[str, Path]:
    spec = sp.load()
    runs, colmap = [], {}
    for c in corners:
        corner = spec.corner(c)
        for pol in ("n", "p"):
            body, cols = _deck(corner, pol)
            name = f"char/{c}/{pol}"
            runs.append(ngspice.Run(name, body, corner))
            colmap[name] = (c, cols)
    dirs = ngspice.run_many(runs, BUILD / "sim", "characterise")
    out_by_corner: dict[str, dict] = {c: {"W_char_um": W_CHAR, "corner": spec.corner(c).__dict__, "devices": {}}
                                      for c in corners}
    for name, d in dirs.items():
        c, cols = colmap[name]
        raw = np.loadtxt(d / "char.txt")
        vgs = np.abs(raw[:, 0])
        data = raw[:, 1::2]          # wrdata writes (x, y) pairs per vector
        devs = out_by_corner[c]["devices"]
        for n, col in enumerate(cols):
            k, j, kind, p = col.split("|")
            e = devs.setdefault(k, {"model": k.rsplit("_L", 1)[0], "L_um": float(k.rsplit("_L", 1)[1]),
                                    "vgs": vgs.tolist(), "vsb": list(VSB), "by_vsb": [{} for _ in VSB]})
            v = np.abs(data[:, n]) if p in ("id", "gm", "vth", "vdsat", "cgg") else data[:, n]
            e["by_vsb"][int(j)][p if kind == "sat" else f"{kind}_{p}"] = v.tolist()
    paths = {}
    for c, doc in out_by_corner.items():
        paths[c] = write_json_atomic(CHAR_DIR / f"{c}.json", doc)
    return paths


class _Sweep:
    """Per-um characteristics of one (model, L) at one corner and one Vsb, versus Vgs."""

    def __init__(self, vgs, d: dict, w_char: float):
        vgs = np.array(vgs)
        idw = np.array(d["id"]) / w_char
        ok = idw > 1e-9                         # skip deep sub-threshold noise
        self.vgs = vgs[ok]
        self.id_w = idw[ok]                     # A/um
        self.gm_w = np.array(d["gm"])[ok] / w_char
        self.gds_w = np.array(d["gds"])[ok] / w_char
        self.vth = np.array(d["vth"])[ok]
        self.vdsat = np.array(d["vdsat"])[ok]
        self.cgg_w = np.array(d["cgg"])[ok] / w_char          # F/um
        self.ron_w = 0.01 / np.maximum(np.array(d["lin_id"])[ok], 1e-15) * w_char   # ohm*um
        self.gds_id_edge = np.array(d["edge_gds"])[ok] / np.maximum(np.array(d["edge_id"])[ok], 1e-15)  # 1/V
        self.gm_id = self.gm_w / self.id_w
        self.ft = self.gm_w / (2 * np.pi * self.cgg_w)

    def at_vgs(self, vgs: float) -> dict:
        f = lambda y: float(np.interp(vgs, self.vgs, y))  # noqa: E731
        return {"vgs": vgs, "id_w": f(self.id_w), "gm_id": f(self.gm_id), "vth": f(self.vth),
                "vdsat": f(self.vdsat), "cgg_w": f(self.cgg_w), "ft": f(self.ft), "ron_w": f(self.ron_w),
                "gds_w": f(self.gds_w), "gm_w": f(self.gm_w), "gds_id_edge": f(self.gds_id_edge)}

    def vgs_at_gm_id(self, gm_id: float) -> float:
        """Vgs in strong/moderate inversion at the given gm/Id (gm/Id falls with Vgs there)."""
        i0 = int(np.argmax(self.gm_id))
        g, v = self.gm_id[i0:][::-1], self.vgs[i0:][::-1]
        if not g[0] <= gm_id <= g[-1]:
            raise ValueError(f"gm/Id {gm_id} outside {g[0]:.2f}..{g[-1]:.2f}")
        return float(np.interp(gm_id, g, v))

    def vgs_at_id_w(self, id_w: float) -> float:
        return float(np.interp(id_w, self.id_w, self.vgs))


class Device:
    """A characterised (model, L) at one corner; every query takes the source-bulk voltage `vsb`
    (linear interpolation between the characterised Vsb values)."""

    def __init__(self, d: dict, w_char: float):
        self.model, self.L = d["model"], d["L_um"]
        self.vsbs = list(d["vsb"])
        self.sweeps = [_Sweep(d["vgs"], x, w_char) for x in d["by_vsb"]]

    def _blend(self, vsb: float, fn) -> dict:
        if not self.vsbs[0] <= vsb <= self.vsbs[-1]:
            raise ValueError(f"{self.model} L={self.L}: Vsb {vsb:.3f} outside {self.vsbs[0]}..{self.vsbs[-1]} V")
        k = min(int(np.searchsorted(self.vsbs, vsb, side="right")) - 1, len(self.vsbs) - 2)
        t = (vsb - self.vsbs[k]) / (self.vsbs[k + 1] - self.vsbs[k])
        lo, hi = fn(self.sweeps[k]), fn(self.sweeps[k + 1])
        return {key: (1 - t) * lo[key] + t * hi[key] for key in lo}

    def at_vgs(self, vgs: float, vsb: float = 0.0) -> dict:
        return self._blend(vsb, lambda s: s.at_vgs(vgs))

    def at_gm_id(self, gm_id: float, vsb: float = 0.0) -> dict:
        try:
            return self._blend(vsb, lambda s: s.at_vgs(s.vgs_at_gm_id(gm_id)))
        except ValueError as e:
            raise ValueError(f"{self.model} L={self.L}: {e}") from None

    def at_id_w(self, id_w: float, vsb: float = 0.0) -> dict:
        return self._blend(vsb, lambda s: s.at_vgs(s.vgs_at_id_w(id_w)))


def load(corner: str) -> dict[str, Device]:
    f = CHAR_DIR / f"{corner}.json"
    if not f.is_file():
        run([corner])
    doc = json.loads(f.read_text())
    return {k: Device(v, doc["W_char_um"]) for k, v in doc["devices"].items()}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="analysis.characterize")
    ap.add_argument("--corners", default="tt,ss,ff")
    a = ap.parse_args(argv)
    try:
        corners = a.corners.split(",")
        spec = sp.load()
        for c in corners:
            spec.corner(c)
    except sp.SpecError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    for c, p in run(corners).items():
        print(f"characterised {len(DEVICES)} devices at {c}: {p}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
