"""Device generators: MOS finger strips, substrate/well taps, guard rings, via stacks.

A MOS strip is one diffusion with vertical poly fingers. Every diffusion region between fingers has a
contact column (li + mcon + a vertical met1 stripe); each stripe runs up or down to a horizontal met2 rail
of its net (rails stacked in a band above or below the strip). Gates are contacted in poly pads above or
below the diffusion; consecutive fingers of one net on one side share a pad bar. The pads of each side are
joined by one li bar that ends in a met1 landing past each end of the strip (the gate terminal).

All numbers are nm; rules come from `layout.tech`.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from . import tech as T
from .geom import Cell, GeomError, R, Rect, snap

MOS_LAYERS = {  # kind -> (diffusion, contact, gate device type is implied by poly over diffusion)
    "nfet": ("ndiff", "ndc"),
    "nfet_lvt": ("ndiff", "ndc"),
    "pfet": ("pdiff", "pdc"),
}
RAIL_H = T.VIA1 + 2 * T.M1_ENC_VIA1_1          # 320: a met2 rail with a via1 (30 nm border above/below)
RAIL_PITCH = RAIL_H + T.M2_S                    # 460


@dataclass
class Strip:
    """What a strip drew, for the parent to connect to (all in the parent's coordinates)."""
    diff: Rect
    rails: dict[str, Rect] = field(default_factory=dict)          # net -> met2 rail
    gate_pins: dict[str, list[Rect]] = field(default_factory=dict)  # net -> met1 landings (both ends)
    stripes: list[tuple[str, Rect]] = field(default_factory=list)  # (net, met1 stripe)
    bbox: Rect | None = None


def mos_strip(c: Cell, x0: int, y0: int, kind: str, w: int, l: int, diff_nets: list[str],
              gate_nets: list[str], up: list[str], down: list[str], top_gates: list[str],
              rail_gap: int = 300, local: tuple[str, ...] = (), local_ext: int = 1050) -> Strip:
    """Draw a strip with len(gate_nets) fingers at (x0, y0) = lower-left of the diffusion.

    diff_nets: len(gate_nets) + 1 nets, left to right. `up`/`down`: the diffusion nets whose stripes run to
    the rail band above / below (listed bottom-up from the strip: index 0 is the rail nearest the strip).
    top_gates: gate nets contacted above the diffusion (the others below); each side carries one net.
    local: diffusion nets whose rail spans only their own stripes (+- local_ext: 1050 nm is 1.5 spine
    tracks either way)
    instead of the whole strip: less wiring capacitance on a net that has few fingers in a long strip.
    """
    n = len(gate_nets)
    if len(diff_nets) != n + 1:
        raise GeomError("mos_strip: need one more diffusion net than gates")
    if kind not in MOS_LAYERS:
        raise GeomError(f"mos_strip: unknown kind {kind}")
    dl, cl = MOS_LAYERS[kind]
    if w < 2 * T.DIFF_ENC_LICON_1 + T.LICON:
        raise GeomError(f"mos_strip: width {w} too small for a contact")
    sides = {g: ("t" if g in top_gates else "b") for g in gate_nets}
    for s in "tb":
        nets = {g for g, v in sides.items() if v == s}
        if len(nets) > 1:
            raise GeomError(f"mos_strip: more than one gate net on side {s}: {sorted(nets)}")
    for d in diff_nets:
        if d not in up and d not in down:
            raise GeomError(f"mos_strip: diffusion net {d} has no rail")
    pc_off = T.PC_PDIFF_S if kind == "pfet" else T.PC_DIFF_S
    e = T.DIFF_ENC_LICON                      # contact inset from the diffusion ends
    P = l + T.LICON + 2 * T.LICON_GATE_S      # finger pitch
    cx = [x0 + e + k * P for k in range(n + 1)]
    gx = [cx[k] + T.LICON + T.LICON_GATE_S for k in range(n)]
    dx2 = cx[n] + T.LICON + e
    diff = c.box(dl, x0, y0, dx2, y0 + w)
    top = y0 + w
    # poly fingers and pads
    pad_lo = pc_off - T.POLY_ENC_LICON_1          # pad begins this far from the diffusion
    pad_h = T.LICON + 2 * T.POLY_ENC_LICON_1
    pcs: dict[str, list[Rect]] = {"t": [], "b": []}
    k = 0
    while k < n:
        j = k
        while j + 1 < n and gate_nets[j + 1] == gate_nets[k]:
            j += 1
        s = sides[gate_nets[k]]
        for f in range(k, j + 1):
            ylo = y0 - (pad_lo if s == "b" else T.POLY_EXT)
            yhi = top + (pad_lo if s == "t" else T.POLY_EXT)
            c.box("poly", gx[f], ylo, gx[f] + l, yhi)
        # pad bar over the run
        px1, px2 = gx[k], gx[j] + l
        for f in range(k, j + 1):
            gc = gx[f] + l // 2
            gc = snap(gc)
            p = R(gc - T.LICON // 2, 0, gc - T.LICON // 2 + T.LICON, T.LICON)
            px1 = min(px1, p.x1 - T.POLY_ENC_LICON)
            px2 = max(px2, p.x2 + T.POLY_ENC_LICON)
            if s == "t":
                pcs["t"].append(p.moved(0, top + pc_off))
            else:
                pcs["b"].append(p.moved(0, y0 - pc_off - T.LICON))
        if s == "t":
            c.box("poly", px1, top + pad_lo, px2, top + pad_lo + pad_h)
        else:
            c.box("poly", px1, y0 - pad_lo - pad_h, px2, y0 - pad_lo)
        k = j + 1
    st = Strip(diff)
    # gate li bars and met1 landings at both ends
    land_x_l = x0 - 200 - T.LICON          # mcon left of the diffusion
    land_x_r = dx2 + 200
    for s, lst in pcs.items():
        if not lst:
            continue
        net = next(g for g, v in sides.items() if v == s)
        for p in lst:
            c.add("pc", p)
        y1, y2 = lst[0].y1, lst[0].y2
        c.box("li", land_x_l - 0, y1, land_x_r + T.LICON, y2)
        for lx in (land_x_l, land_x_r):
            c.box("viali", lx, y1, lx + T.LICON, y2)
            m = c.box("m1", lx - 65, y1 - 65, lx + T.LICON + 65, y2 + 65)   # 300 x 300: met1.6 area
            st.gate_pins.setdefault(net, []).append(m)
    # rail bands
    y_up0 = top + pc_off + T.LICON + rail_gap
    y_dn0 = y0 - pc_off - T.LICON - rail_gap
    rail_y = {}
    for i, net in enumerate(up):
        rail_y[net] = (y_up0 + i * RAIL_PITCH, y_up0 + i * RAIL_PITCH + RAIL_H)
    for i, net in enumerate(down):
        rail_y[net] = (y_dn0 - i * RAIL_PITCH - RAIL_H, y_dn0 - i * RAIL_PITCH)
    for net, (ry1, ry2) in rail_y.items():
        if net in local:
            ks = [k for k in range(n + 1) if diff_nets[k] == net]
            st.rails[net] = c.box("m2", cx[ks[0]] - local_ext, ry1, cx[ks[-1]] + T.LICON + local_ext, ry2)
        else:
            st.rails[net] = c.box("m2", cx[0] - 45, ry1, cx[n] + T.LICON + 45, ry2)
    # contact columns
    for k in range(n + 1):
        x1 = cx[k]
        c.box(cl, x1, y0 + T.DIFF_ENC_LICON_1, x1 + T.LICON, top - T.DIFF_ENC_LICON_1)
        c.box("li", x1, y0 + T.DIFF_ENC_LICON_1 - T.LI_ENC_LICON_1, x1 + T.LICON,
              top - T.DIFF_ENC_LICON_1 + T.LI_ENC_LICON_1)
        c.box("viali", x1, y0 + T.DIFF_ENC_LICON_1, x1 + T.LICON, top - T.DIFF_ENC_LICON_1)
        net = diff_nets[k]
        ry1, ry2 = rail_y[net]
        vx1 = x1 + T.LICON // 2 - T.VIA1 // 2
        vx1 = snap(vx1)
        if net in up:
            m = c.box("m1", x1 - T.M1_ENC_MCON, y0, x1 + T.LICON + T.M1_ENC_MCON, ry2)
        else:
            m = c.box("m1", x1 - T.M1_ENC_MCON, ry1, x1 + T.LICON + T.M1_ENC_MCON, top)
        c.box("m1", vx1, ry1, vx1 + T.VIA1, ry2)
        c.box("via1", vx1, ry1 + T.M1_ENC_VIA1_1, vx1 + T.VIA1, ry2 - T.M1_ENC_VIA1_1)
        st.stripes.append((net, m))
    ys = [y0 - pc_off - T.LICON - 100] + [v[0] for v in rail_y.values()]
    ye = [top + pc_off + T.LICON + 100] + [v[1] for v in rail_y.values()]
    st.bbox = R(land_x_l - 65, min(ys), land_x_r + T.LICON + 65, max(ye))
    if kind == "nfet_lvt":        # Magic's low-Vt device type, painted over each gate
        for k in range(n):
            c.box("nfetlvt", gx[k], y0, gx[k] + l, top)
    return st


def tap_row(c: Cell, x1: int, x2: int, y0: int, kind: str = "p", h: int = 290) -> Rect:
    """A substrate (kind 'p': psd/psc) or n-well (kind 'n': nsd/nsc) tap strip with li and met1 on top;
    returns its met1."""
    dl, cl = ("psd", "psc") if kind == "p" else ("nsd", "nsc")
    c.box(dl, x1, y0, x2, y0 + h)
    # tap contact: 120 nm enclosure in one direction (along the row)
    c.box(cl, x1 + T.TAP_ENC_LICON_1, y0 + 60, x2 - T.TAP_ENC_LICON_1, y0 + h - 60)
    c.box("li", x1 + T.TAP_ENC_LICON_1 - 80, y0 + 60, x2 - T.TAP_ENC_LICON_1 + 80, y0 + h - 60)
    c.box("viali", x1 + T.TAP_ENC_LICON_1, y0 + 60, x2 - T.TAP_ENC_LICON_1, y0 + h - 60)
    return c.box("m1", x1 + T.TAP_ENC_LICON_1 - 60, y0 + 30, x2 - T.TAP_ENC_LICON_1 + 60, y0 + h - 30)
