"""Calibration block layout (`cal`): the comparator (an instance of the `cmp_strongarm` cell, as in the
schematic), the sense resistors with their swap crossbar and input filter, the reference cell, the trim ladder,
and per MSB cell a 4-bit trim register, a 16:1 selector and the VT decoupling capacitor. Sizes and nets come
from the schematic generator (layout.cells_cal.schematic_devices: analysis/sizing.json through
xschem/generate.py); nothing is typed twice.

Floorplan (y up; about 208 x 64 um):

  +-- slice 0 --+-- slice 1 --+ ... +-- slice 14 --+-----------------------------------+
  | VT decap    | VT decap    |     | VT decap     | logic, crossbar  | reference cell |
  |    (VSSA tap rows above and below)             | (TG strips)      | filter caps    |
  | tap bus: 16 met2 lines across all slices  -> trim ladder (a serpentine between     |
  | 16:1 tree   | 16:1 tree   |     | 16:1 tree    |   the bus lines), ladder mirror    |
  | 4 x dfrbp_1 | 4 x dfrbp_1 |     | 4 x dfrbp_1  | sense resistors  | comparator     |
  +-- deep n-well (VDDD/VSSD) around the register rows --+   (D RIP RA RB RIN D)           |

A slice (11.04 um: a tap cell and a dfrbp_1) holds MSB cell k's four register bits stacked, their Q/Q_N on met3
tracks up to the selector tree (level b of the tree is gated by bit b: an li line for Q_N, a poly line for Q),
the tree's output VT_k on met3 through the bus to its decoupling capacitor and on to the top edge (port VT_k).
The register chain snakes through the slices (odd slices top-down, even slices bottom-up) so that each
slice-to-slice link stays in one row. Standard cells are the kit's, placed with getcell (never copied); the
register rows sit in their own deep n-well with an n-well ring to VDDD and their p-well on VSSD, so that VSSA
and VSSD stay two nets. SCK/RSTN/SDI enter on met4 at the left edge, VDDD is the register ring, VSSD a met2
strap below it.

The trim ladder's 15 stripes (res_high_po_0p35) lie between the bus lines at the bus's right end, so each tap
drops straight onto its line; the sense resistors (res_high_po_1p41) are one row with dummies at both ends
(uncontacted stripes of the same resistor poly: Magic extracts no device from a stripe without contacts). The
comparator's INP/INN are reached on met4 over its rings onto its own input tracks; its Q line on met4.
"""
from __future__ import annotations

from . import cells_cal as K
from . import tech as T
from .devices import mos_strip
from .geom import Cell, R, Rect

TOP = "cal"
AREA_ROW = "area_cal"
PORTS = (["CLKC", "SWAP", "CALEN", "SDI", "SCK", "RSTN", "VDDA", "VSSA", "VDDD", "VSSD", "VB", "VCASC", "SENSE",
          "Q", "SDO"] + [f"VT{k}" for k in range(15)])
N_MSB = 15
N_BITS = 4

# ---- kit standard cells (placed, never copied)
FF = Cell("sky130_fd_sc_hd__dfrbp_1", bbox_fixed=R(0, 0, 10580, 2720))
TAP = Cell("sky130_fd_sc_hd__tapvpwrvgnd_1", bbox_fixed=R(0, 0, 460, 2720))
ROW_H = 2720
SW = 11040                 # slice width: tap + dfrbp_1
FF_X = 460
# dfrbp_1 pin access points (cell coordinates, N orientation), chosen clear of the cell's own met1
PIN = {"CLK": (265, 1300), "D": (1645, 785), "Q": (8840, 2130), "QN": (10330, 1500), "RST": (7490, 850)}
RST_M1 = R(7330, 690, 7650, 1010)          # met1 added over the cell's RESET_B met1 for the via
# met3 tracks (slice x): clock, reset, Q of bit b, Q_N of bit b, VT
TR_CLK = FF_X + PIN["CLK"][0]
TR_RST = FF_X + PIN["RST"][0]
TR_Q = [2615 + 630 * b for b in range(N_BITS)]
TR_QN = [5135 + 630 * b for b in range(N_BITS)]
TR_VT = 9210
QN_AT = [5520] + TR_QN[1:]          # where the tracks contact their gate lines (clear of the tree's met1/poly)
Q_AT = [2735] + TR_Q[1:]
TR_LINK = 1475             # the serial input's met3/met4 stack (a slot no slice track uses)
Y_LINK = 2560              # row-local height of the slice-to-slice link (met2)
# selector tree
ISL = 1380                 # level-0 island pitch
MUX_PITCH = 1900           # row pitch of the tree levels
Y_L0 = 20800               # level 0 (nearest the bus) diffusion bottom
BUS_PITCH = 560          # also the trim ladder's stripe pitch (0.35 um + 0.21 um spacing)
RING_GAP = 400             # register rows to the n-well ring
VB_TAP_X = 3005 + 185      # (right of the slices) where VB leaves the bus line for the ladder sinks


def rowinfo(r: int) -> tuple[int, str]:
    """Row r of the register band (r = 0 nearest the selector, at the top): base y and orientation."""
    base = (3 - r) * ROW_H
    return base, ("FS" if r % 2 == 0 else "N")


def pin_xy(slice_x: int, r: int, name: str) -> tuple[int, int]:
    base, o = rowinfo(r)
    px, py = PIN[name]
    return slice_x + FF_X + px, (base + py if o == "N" else base + ROW_H - py)


def row_y(r: int, local: int) -> int:
    base, o = rowinfo(r)
    return base + local if o == "N" else base + ROW_H - local


def bit_row(k: int, b: int) -> int:
    """Row of bit b of slice k: odd slices top-down (bit 0 nearest the selector), even slices bottom-up."""
    return b if k % 2 else N_BITS - 1 - b


def _pin_m2(c: Cell, x: int, y: int):
    """li pin -> met2 pad (mcon, via1)."""
    K.mcon(c, x, y, horiz=False)
    K.via1(c, x, y, horiz=False, m2_horiz=True)


def register_slices(c: Cell, n: int, y0: int = 0) -> dict:
    """The register band: n slices of four dfrbp_1 (+ tap cells), pin access, tracks. Returns track extents."""
    info = {"q": {}, "qn": {}, "top": y0 + 4 * ROW_H}
    for k in range(n):
        sx = k * SW
        for r in range(4):
            base, o = rowinfo(r)
            y = y0 + (base if o == "N" else base + ROW_H)
            c.place(TAP, f"tap_{k}_{r}", sx, y, o)
            c.place(FF, f"ff{4 * k + (r if k % 2 else 3 - r)}", sx + FF_X, y, o)
    for r in range(4):
        base, o = rowinfo(r)
        c.place(TAP, f"tap_end_{r}", n * SW, y0 + (base if o == "N" else base + ROW_H), o)
    # pins and tracks
    for k in range(n):
        sx = k * SW
        ys_q: dict[int, list[int]] = {b: [] for b in range(N_BITS)}
        ys_qn: dict[int, list[int]] = {b: [] for b in range(N_BITS)}
        for b in range(N_BITS):
            r = bit_row(k, b)
            # clock and reset: stacks onto the slice's tracks
            x, y = pin_xy(sx, r, "CLK")
            K.stack(c, x, y0 + y, "li", "m3", horiz=False)
            x, y = pin_xy(sx, r, "RST")
            rm = RST_M1 if rowinfo(r)[1] == "N" else R(RST_M1.x1, ROW_H - RST_M1.y2, RST_M1.x2, ROW_H - RST_M1.y1)
            c.add("m1", rm.moved(sx + FF_X, y0 + rowinfo(r)[0]))
            K.stack(c, x, y0 + y, "m1", "m3", horiz=False)
            # Q and Q_N to their tracks
            for nm, tr, ys in (("Q", TR_Q[b], ys_q[b]), ("QN", TR_QN[b], ys_qn[b])):
                x, y = pin_xy(sx, r, nm)
                _pin_m2(c, x, y0 + y)
                c.box("m2", sx + tr - 185, y0 + y - 130, x, y0 + y + 130)
                K.via2(c, sx + tr, y0 + y)
                ys.append(y0 + y)
            # D from the previous bit's Q track (bit 0: from the previous slice, or SDI)
            if b > 0:
                x, y = pin_xy(sx, r, "D")
                _pin_m2(c, x, y0 + y)
                c.box("m2", x, y0 + y - 130, sx + TR_Q[b - 1] + 185, y0 + y + 130)
                K.via2(c, sx + TR_Q[b - 1], y0 + y)
                ys_q[b - 1].append(y0 + y)
        # the slice's last bit feeds the next slice's first bit in the same row (met2 over the row top)
        if k + 1 < n:
            r = bit_row(k, N_BITS - 1)
            xq, yq = pin_xy(sx, r, "Q")
            xd, yd = pin_xy(sx + SW, r, "D")
            yl = y0 + row_y(r, Y_LINK)
            c.box("m2", xq - 130, min(y0 + yq, yl) - 130, xq + 130, max(y0 + yq, yl) + 130)
            c.box("m2", xq - 130, yl - 130, xd + 130, yl + 130)
            c.box("m2", xd - 130, min(y0 + yd, yl) - 130, xd + 130, max(y0 + yd, yl) + 130)
            _pin_m2(c, xd, y0 + yd)
        info["q"][k] = ys_q
        info["qn"][k] = ys_qn
        # clock / reset tracks over the four rows
        for tr in (TR_CLK, TR_RST):
            c.box("m3", sx + tr - 165, y0 + 200, sx + tr + 165, y0 + 4 * ROW_H - 200)
    return info


# ---------------------------------------------------------------------------------------------------
# the 16:1 selector tree of one slice

def mux_x(b: int, t: int) -> int:
    """Diffusion left edge of island t of level b (slice x)."""
    if b == 0:
        return 135 + ISL * t
    pitch = ISL * (1 << b)
    centre = (ISL * ((1 << b) - 1)) // 2 + 690 + pitch * t
    return centre - 555


def mux_y(b: int) -> int:
    return Y_L0 - MUX_PITCH * b


def selector(c: Cell, F, k: int, sx: int, taps_line: dict, bus_y: list[int], y_track_from: dict):
    """Slice k's 16:1 tree. Level b islands: [in_a | QN_b | out | Q_b | in_c]; QN_b fingers contacted on an li
    line below the row, Q_b fingers on a poly line below that; middles go down to the next level with a met1
    jog; level-0 inputs go up to the tap bus; the output (VT) goes to met3 at TR_VT."""
    w, l = F["w"], F["l"]
    vt_y = None
    for b in range(N_BITS):
        y = mux_y(b)
        h1, h2 = y - 360, y - 810
        n_isl = 8 >> b
        for t in range(n_isl):
            x0 = sx + mux_x(b, t)
            j0 = 2 * t
            d_a, d_c = F["dev"](k, b, j0), F["dev"](k, b, j0 + 1)
            ch = K.chain(c, x0, y, "nfet", w, [d_a.pins["D"], d_a.pins["S"], d_c.pins["D"]],
                       [(d_a.pins["G"], l), (d_c.pins["G"], l)], ext_bot=360 + 165, ext_top=T.POLY_EXT)
            # Q_b finger (right) down to the poly line at h2
            gq = ch.gx[1]
            c.box("poly", gq - l // 2, h2, gq + l // 2, y)
            # QN_b finger (left): gate contact on the li line at h1
            K.polycon(c, ch.gx[0], h1, horiz=False)
            # output: met1 down to the next level (or VT)
            xm = ch.cx[1]
            if b < N_BITS - 1:
                nxt = sx + mux_x(b + 1, t // 2)
                xin = nxt + (125 if t % 2 == 0 else 985)
                yj = y - 1225
                c.box("m1", xm - 115, yj - 115, xm + 115, y + 10)
                c.box("m1", min(xm, xin) - 115, yj - 115, max(xm, xin) + 115, yj + 115)
                c.box("m1", xin - 115, mux_y(b + 1) + 410, xin + 115, yj + 115)
            else:
                vt_y = y - 1225 + MUX_PITCH            # between level 3 and level 2
                c.box("m1", xm - 115, y + 410, xm + 115, vt_y + 115)
                K.via1(c, xm, vt_y, horiz=True)
                c.box("m2", xm, vt_y - 130, sx + TR_VT + 185, vt_y + 130)
                K.via2(c, sx + TR_VT, vt_y)
            if b == 0:                                   # inputs up to the bus
                for xi, net in ((ch.cx[0], ch.nets[0]), (ch.cx[2], ch.nets[2])):
                    yl = bus_y[taps_line[net]]
                    c.box("m1", xi - 115, y + 410, xi + 115, yl + 160)
                    K.via1(c, xi, yl, horiz=False)
        # the li line (QN_b) and the poly line (Q_b) across the slice
        xl, xr = sx + mux_x(b, 0) + 200, sx + mux_x(b, n_isl - 1) + 1110 - 200
        c.box("li", min(xl, sx + QN_AT[b] - 200), h1 - 85, max(xr, sx + QN_AT[b] + 200), h1 + 85)
        c.box("poly", min(xl - 100, sx + Q_AT[b] - 200), h2 - 75, max(xr + 100, sx + Q_AT[b] + 200), h2 + 75)
        # track stacks: QN_b on the li line, Q_b on the poly line; level 0's moved off its middles and fingers
        for xs, xt, yy, pc in ((QN_AT[b], TR_QN[b], h1, False), (Q_AT[b], TR_Q[b], h2, True)):
            if pc:
                K.polycon(c, sx + xs, yy, horiz=False)
            K.stack(c, sx + xs, yy, "li", "m2", horiz=False)
            if xs != xt:
                c.box("m2", sx + min(xs, xt) - 185, yy - 160, sx + max(xs, xt) + 185, yy + 160)
            K.via2(c, sx + xt, yy)
        y_track_from.setdefault(("qn", b), []).append(h1)
        y_track_from.setdefault(("q", b), []).append(h2)
    return vt_y


def decap(c: Cell, sx: int, y0: int, w: int, l: int, n_f: int, net: str) -> dict:
    """The VT decoupling NMOS of one slice: n_f fingers (gate `net`), source/drain VSSA, a poly bar with a gate
    contact below, p+ tap rows below and above (latch-up: every point within 15 um of a tap)."""
    cw = K.chain_x(0, [l] * n_f)[2]
    x0 = sx + (SW - cw) // 2
    ybar = y0 - T.PC_DIFF_S - T.LICON // 2 - 200
    ch = K.chain(c, x0, y0, "nfet", w, ["VSSA"] * (n_f + 1), [(net, l)] * n_f, ext_bot=y0 - ybar + 165)
    c.box("poly", ch.gx[0] - l // 2, ybar - 165, ch.gx[-1] + l // 2, ybar + 165)
    return {"chain": ch, "ybar": ybar, "x0": x0, "x1": x0 + cw}


def build() -> Cell:
    devs = K.schematic_devices(TOP)
    c = Cell(TOP)
    n = N_MSB
    mx = devs["XMMX0_0_0"]
    F = {"w": mx.w, "l": mx.l, "dev": lambda k, b, j: devs[f"XMMX{k}_{b}_{j}"]}
    # ---- register band and its deep n-well
    info = register_slices(c, n)
    band_w = n * SW + 460
    nw_in = R(-190, -RING_GAP, band_w + 190, 4 * ROW_H + RING_GAP)
    nw_out = nw_in.grown(K.NW_RING_W)
    dn = nw_out.grown(-K.NWELL_DNW_OUT)
    c.add("dnwell", dn)
    for s in K.ring_sides(nw_out, K.NW_RING_W):
        c.add("nwell", s)
    ring = K.tap_ring(c, nw_out.grown(-(K.NW_RING_W - K.NTAP_W) // 2 // 5 * 5), K.NTAP_W, "n")
    # ---- selector p-tap row between the band ring and the tree (drawn with the other tap rows)
    y_ptap = nw_out.y2 + 400
    # ---- tap bus
    taps = [f"TAP{i}" if i != 8 else "VB" for i in range(16)]
    taps_line = {t: i for i, t in enumerate(taps)}
    bus_y = [Y_L0 + 420 + 500 + BUS_PITCH * i for i in range(16)]
    lad = ladder(c, devs, n * SW + 500 + K.RES_HEAD, bus_y, taps)
    for i, y in enumerate(bus_y):
        c.box("m2", -200, y - 130, max(lad["x_end"][i], n * SW + VB_TAP_X if taps[i] == "VB" else 0) + 130,
              y + 130)
    # ---- selectors, tracks, decaps
    dv = devs["XMDVT0"]
    n_f = 4
    wdc = dv.w // n_f
    if wdc * n_f != dv.w or any(devs[f"XMDVT{k}"].w != dv.w or devs[f"XMDVT{k}"].l != dv.l
                                for k in range(N_MSB)):
        raise ValueError("cal layout: the VT capacitors do not split into 4 equal fingers")
    y_dec_tap = bus_y[-1] + 160 + 400
    y_dec = y_dec_tap + 290 + 900
    for k in range(n):
        sx = k * SW
        yt: dict = {}
        vt_y = selector(c, F, k, sx, taps_line, bus_y, yt)
        for b in range(N_BITS):
            for kind, tr, ys in (("q", TR_Q[b], info["q"][k][b]), ("qn", TR_QN[b], info["qn"][k][b])):
                y_top = yt[(kind, b)][0]
                c.box("m3", sx + tr - 165, min(ys) - 165, sx + tr + 165, y_top + 165)
        dc = decap(c, sx, y_dec, wdc, dv.l, n_f, f"VT{k}")
        K.polycon(c, sx + TR_VT, dc["ybar"], horiz=True)
        K.stack(c, sx + TR_VT, dc["ybar"], "li", "m3", horiz=False)
        c.box("m3", sx + TR_VT - 165, vt_y - 165, sx + TR_VT + 165, dc["ybar"] + 165)
        ytop = y_dec + wdc + 300
        for pad in dc["chain"].m1:
            c.box("m1", pad.x1, pad.y2 - 10, pad.x2, ytop + 100)
        # VT_k leaves on its met3 track over the capacitor to the top edge
        c.box("m3", sx + TR_VT - 165, dc["ybar"], sx + TR_VT + 165, ytop + 290 + 600)
        c.label("m3", R(sx + TR_VT - 165, ytop + 290 + 270, sx + TR_VT + 165, ytop + 290 + 600), f"VT{k}",
                port=True)
    # ---- VSSA tap rows (continuous): under the tree, under and over the capacitors
    rows_vssa = [_tap_row(c, 300, n * SW - 300, y) for y in (y_ptap, y_dec_tap, ytop)]
    # ---- register band supplies: VPWR rails to the n-well ring (met1), VGND rails to a met2 strap (VSSD)
    for yr in (ROW_H, 3 * ROW_H):
        c.box("m1", ring[2].x1, yr - 240, 0, yr + 240)
        c.box("m1", band_w, yr - 240, ring[3].x2, yr + 240)
    x_vssd = 230
    for yr in (0, 2 * ROW_H, 4 * ROW_H):
        K.via1(c, x_vssd, yr, horiz=False)
    c.box("m2", x_vssd - 130, nw_out.y1 - 600, x_vssd + 130, 4 * ROW_H + 160)
    # ---- clock, reset, serial in/out on met4 over the band, out to the left edge
    x_edge = nw_out.x1 - 800
    y_sck, y_rst = 4000, 6800
    for k in range(n):
        K.via3(c, k * SW + TR_CLK, y_sck, horiz=False)
        K.via3(c, k * SW + TR_RST, y_rst, horiz=False)
    for y in (y_sck, y_rst):
        c.box("m4", x_edge, y - 165, (n - 1) * SW + TR_RST + 165, y + 165)
    xd, yd = pin_xy(0, bit_row(0, 0), "D")
    _pin_m2(c, xd, yd)
    c.box("m2", TR_LINK - 185, yd - 130, xd, yd + 130)
    K.stack(c, TR_LINK, yd, "m2", "m4", horiz=False)
    c.box("m3", TR_LINK - 165, yd - 365, TR_LINK + 165, yd + 365)           # met3 minimum area
    c.box("m4", x_edge, yd - 165, TR_LINK + 165, yd + 165)
    # SDO: the last bit's Q track, met4 out to the right of the band
    kl = n - 1
    y_sdo = info["q"][kl][N_BITS - 1][0]
    K.via3(c, kl * SW + TR_Q[N_BITS - 1], y_sdo, horiz=False)
    x_sdo = band_w + 1500
    c.box("m4", kl * SW + TR_Q[N_BITS - 1] - 165, y_sdo - 165, x_sdo, y_sdo + 165)
    ports = {"SCK": ("m4", R(x_edge, y_sck - 165, x_edge + 330, y_sck + 165)),
             "RSTN": ("m4", R(x_edge, y_rst - 165, x_edge + 330, y_rst + 165)),
             "SDI": ("m4", R(x_edge, yd - 165, x_edge + 330, yd + 165)),
             "SDO": ("m4", R(x_sdo - 330, y_sdo - 165, x_sdo, y_sdo + 165)),
             "VDDD": ("m1", ring[2]),
             "VSSD": ("m2", R(x_vssd - 130, nw_out.y1 - 600, x_vssd + 130, nw_out.y1 - 300))}
    ctx = dict(ports=ports, band_w=band_w, bus_y=bus_y, taps=taps, rows_vssa=rows_vssa, nw_out=nw_out,
               y_top=ytop + 290 + 600, y_dec=y_dec, y_ptap=y_ptap, ytop=ytop, xs=n * SW, lad=lad, n=n)
    analog(c, devs, ctx)
    for name in PORTS:
        if name in ctx["ports"]:
            layer, r = ctx["ports"][name]
            c.label(layer, r, name, port=True)
        elif not name.startswith("VT"):
            raise ValueError(f"cal layout: port {name} not drawn")
    # VT ports were labelled over their tracks; give them port numbers in subcircuit order
    order = {nm: i + 1 for i, nm in enumerate(PORTS)}
    for lb in c.labels:
        if lb.text in order:
            lb.port = order[lb.text]
    return c


def ladder(c: Cell, devs, x: int, bus_y: list[int], taps: list[str]) -> dict:
    """The 15-resistor trim ladder as a serpentine of horizontal stripes between the bus lines: resistor i lies
    between lines i and i+1; tap i joins resistors i-1 and i at the left end (even i) or the right end (odd
    i) and drops onto its bus line. Dummy stripes above and below."""
    rs = [devs[f"XRL{i}"] for i in range(15)]
    w, l = rs[0].w, rs[0].l
    for i, r in enumerate(rs):
        if {r.pins["P"], r.pins["M"]} != {taps[i], taps[i + 1]}:
            raise ValueError(f"ladder: XRL{i} is not between {taps[i]} and {taps[i + 1]}")
    body = l - K.RES_L_EXTRA
    heads = []
    for i in range(15):
        yc = (bus_y[i] + bus_y[i + 1]) // 2
        heads.append(K.res_high_po_h(c, x, yc, w, l))
    p = bus_y[1] - bus_y[0]
    K.res_high_po_h(c, x, bus_y[0] - p // 2, w, l, dummy=True)
    K.res_high_po_h(c, x, bus_y[15] + p // 2, w, l, dummy=True)
    x_end = []
    for t in range(16):
        side = "lo" if t % 2 == 0 else "hi"
        pads = [getattr(heads[i], side) for i in (t - 1, t) if 0 <= i < 15]
        xm = (pads[0].x1 + pads[0].x2) // 2
        c.box("m1", min(pd.x1 for pd in pads), min(pd.y1 for pd in pads), max(pd.x2 for pd in pads),
              max(pd.y2 for pd in pads))
        c.box("m1", xm - 130, bus_y[t] - 160, xm + 130, bus_y[t] + 160)
        K.via1(c, xm, bus_y[t], horiz=False)
        x_end.append(xm)
    return {"x_end": x_end, "x1": x - K.RES_HEAD, "x2": x + body + K.RES_HEAD, "heads": heads}


def _tap_row(c: Cell, x1: int, x2: int, y: int) -> Rect:
    """A long p+ tap row (VSSA) with its met1."""
    return K.tap_bar(c, R(x1, y, x2, y + 290), "p")


# ---------------------------------------------------------------------------------------------------
# the analog column

class Devs:
    """Bookkeeping of the schematic devices drawn (each finger checked against the schematic's nets)."""

    def __init__(self, devs):
        self.devs = devs
        self.fingers: dict[str, list[int]] = {}

    def finger(self, name: str, a: str, g: str, b: str, w: int):
        dv = self.devs[name]
        if g != dv.pins["G"] or {a, b} != {dv.pins["D"], dv.pins["S"]}:
            raise ValueError(f"cal layout: finger ({a} {g} {b}) is not {name} {dv.pins}")
        self.fingers.setdefault(name, []).append(w)

    def check(self, names):
        for nm in names:
            dv = self.devs[nm]
            got = self.fingers.get(nm, [])
            if sum(got) != dv.w * dv.mult:
                raise ValueError(f"cal layout: {nm} drawn with W {got}, schematic W {dv.w} x {dv.mult}")


def dchain(c: Cell, D: Devs, x0, y0, kind, nets, gates, devs, w=None, **kw):
    """A chain of fingers of schematic devices `devs` (one per gate); width per finger `w` (default: the
    device's W, i.e. one finger)."""
    ls = {D.devs[d].l for d in devs}
    if len(ls) != 1:
        raise ValueError(f"cal layout: one chain, one length: {devs}")
    length = ls.pop()
    if w is None:
        ws = {D.devs[d].w for d in devs}
        if len(ws) != 1:
            raise ValueError(f"cal layout: one chain, one width: {devs}")
        w = ws.pop()
    for k, d in enumerate(devs):
        D.finger(d, nets[k], gates[k], nets[k + 1], w)
    return K.chain(c, x0, y0, kind, w, nets, [(g, length) for g in gates], **kw)


def gate_bar(c: Cell, ch, y: int, xs: list[int] | None = None, pc: bool = True):
    """Join all gates of chain `ch` with a poly bar at height y (poly already extended to it) and put gate
    contacts at xs (default: the middle gate)."""
    l = ch.gl[0]
    c.box("poly", ch.gx[0] - l // 2, y - 165, ch.gx[-1] + l // 2, y + 165)
    if pc:
        for x in xs or [ch.gx[len(ch.gx) // 2]]:
            K.polycon(c, x, y, horiz=True)


def analog(c: Cell, devs, ctx):
    """The analog column right of the slices (see the module docstring); every device is checked against the
    schematic (Devs) and every schematic device must be drawn."""
    from . import cmp as CMP
    D = Devs(devs)
    for i in range(15):                     # the ladder's stripes (checked against the schematic in ladder())
        D.fingers[f"XRL{i}"] = [devs[f"XRL{i}"].w]
    XS = ctx["xs"]
    nw_out = ctx["nw_out"]
    # ================= comparator (cmp_strongarm cell), bottom right, its bottom edge on the block's
    cc = CMP.build()
    cb = cc.bbox()
    x_cmp = XS + 15500 - cb.x1
    y_cmp = nw_out.y1 - cb.y1
    ci = c.place(cc, "xcmp", x_cmp, y_cmp)
    cmp_box = ci.bbox()
    cpin = {lb.text: ci.rect(lb.rect) for lb in cc.labels if lb.port is not None}
    x_inp, x_inn = cpin["INP"].cx, cpin["INN"].cx
    # ================= sense resistors with dummies: D RIP RA RB RIN D (RA, RB in the middle)
    rr = {}
    y_r0 = 2700
    la = devs["XRA"]
    for i, nm in enumerate([None, "XRIP", "XRA", "XRB", "XRIN", None]):
        x = XS + 4100 + 2000 * i
        if nm is None:
            K.res_high_po(c, x, y_r0, la.w, la.l, dummy=True)
        else:
            rr[nm] = K.res_high_po(c, x, y_r0, devs[nm].w, devs[nm].l)
            D.fingers[nm] = [devs[nm].w]
    # nets at the heads: RA, RB: SA/SB below, VDDA above; RIP, RIN: SA/SB below, CIP/CIN above
    for a, b in (("XRIP", "XRA"), ("XRB", "XRIN")):
        c.box("m1", rr[a].lo.x1, 1200, rr[b].lo.x2, 1500)
    c.box("m1", rr["XRA"].hi.x1, 9600, rr["XRB"].hi.x2, 9900)
    for nm, net in (("XRA", ("SA", "VDDA")), ("XRB", ("SB", "VDDA")), ("XRIP", ("SA", "CIP")),
                    ("XRIN", ("SB", "CIN"))):
        if {devs[nm].pins["P"], devs[nm].pins["M"]} != set(net):
            raise ValueError(f"cal layout: {nm} is not between {net}")
    # ================= input filter capacitors above the comparator
    dcp = devs["XMCIP"]
    n_f = 4
    wcf = dcp.w // n_f
    y_c0 = 22600
    caps = {}
    for nm, x0 in (("XMCIP", XS + 15500), ("XMCIN", XS + 15500 + K.chain_x(0, [dcp.l] * n_f)[2] + 1000)):
        net = devs[nm].pins["G"]
        ch = dchain(c, D, x0, y_c0, "nfet", ["VSSA"] * (n_f + 1), [net] * n_f, [nm] * n_f, w=wcf,
                    ext_bot=640)
        gate_bar(c, ch, y_c0 - 475, pc=False)
        caps[nm] = ch
    cap_x1 = caps["XMCIP"].diff.x1
    cap_x2 = caps["XMCIN"].diff.x2
    y_ct1, y_ct2 = 21000, y_c0 + wcf + 300
    for y in (y_ct1, y_ct2):
        _tap_row(c, cap_x1, cap_x2, y)
    for ch in caps.values():
        for pad in ch.m1:
            c.box("m1", pad.x1, pad.y2 - 10, pad.x2, y_ct2 + 100)
    # bottom tap row onto the comparator's substrate ring (VSSA)
    for x in (cap_x1 + 400, cap_x2 - 400):
        c.box("m1", x - 150, cmp_box.y2 - 260, x + 150, y_ct1 + 100)
    # CIN: the comparator's INN pad (top edge) straight up to the CIN gate bar
    ybar = y_c0 - 475
    K.polycon(c, x_inn, ybar, horiz=True)
    K.stack(c, x_inn, ybar, "li", "m3", horiz=False)
    c.box("m3", x_inn - 165, cpin["INN"].y1, x_inn + 165, ybar + 165)
    # CIP gate contact, reached on met2 from the RIP head
    x_cipc = caps["XMCIP"].gx[1] + 1140
    K.polycon(c, x_cipc, ybar, horiz=True)
    K.stack(c, x_cipc, ybar, "li", "m2", horiz=False)
    # RIP head (CIP) -> met3 up -> met2 across to the gate contact; met4 across the comparator to its INP track
    xr, yr = rr["XRIP"].hi.cx, rr["XRIP"].hi.cy
    K.stack(c, xr, yr, "m1", "m4", horiz=False)
    c.box("m3", xr - 165, yr - 165, xr + 165, ybar + 165)
    K.via2(c, xr, ybar)
    c.box("m2", xr - 185, ybar - 130, x_cipc + 130, ybar + 130)
    y_inp = y_cmp - 2500
    c.box("m4", xr - 165, min(yr, y_inp) - 165, xr + 165, max(yr, y_inp) + 165)
    c.box("m4", xr - 165, y_inp - 165, x_inp + 165, y_inp + 165)
    K.via3(c, x_inp, y_inp, horiz=False)
    # RIN head (CIN) -> met4 across to the comparator's INN track
    xr2, yr2 = rr["XRIN"].hi.cx, rr["XRIN"].hi.cy
    K.stack(c, xr2, yr2, "m1", "m4", horiz=False)
    y_inn = y_cmp + 2000
    c.box("m4", xr2 - 165, min(yr2, y_inn) - 165, xr2 + 165, max(yr2, y_inn) + 165)
    c.box("m4", xr2 - 165, y_inn - 165, x_inn + 165, y_inn + 165)
    K.via3(c, x_inn, y_inn, horiz=False)
    ctx.update(D=D, rr=rr, caps=caps, ci=ci, cpin=cpin, cmp_box=cmp_box, y_ct2=y_ct2, cap_x1=cap_x1,
               cap_x2=cap_x2, y_cmp=y_cmp)
    analog_top(c, devs, ctx)


def analog_top(c: Cell, devs, ctx):
    D = ctx["D"]
    XS = ctx["xs"]
    bus_y = ctx["bus_y"]
    lad = ctx["lad"]
    heads = lad["heads"]
    # ================= ladder current: sink pair (MLSB on TAP0, MLSA on LPD) below the bus
    y_s0 = 15000
    sk = dchain(c, D, XS + 600, y_s0, "nfet", ["TAP0", "VSSA", "LPD"], ["VB", "VB"], ["XMLSB", "XMLSA"],
                ext_top=640)
    y_sb = y_s0 + sk.w + 475
    gate_bar(c, sk, y_sb, [sk.cx[1]])
    K.stack(c, sk.cx[1], y_sb, "li", "m3", horiz=False)
    c.box("m3", sk.cx[1] - 165, y_sb - 165, sk.cx[1] + 165, bus_y[8] + 165)
    K.via2(c, sk.cx[1], bus_y[8])
    # TAP0 up to the ladder's tap-0 join (left end)
    j0 = heads[0].lo
    c.box("m1", sk.m1[0].x1, sk.m1[0].y2 - 10, sk.m1[0].x2, bus_y[0] - 20)
    c.box("m1", sk.m1[0].x1, bus_y[0] - 250, (j0.x1 + j0.x2) // 2, bus_y[0] - 20)
    # VSSA: down to the VSSA spine
    x_sp = XS + 200
    y_vsp = ctx["y_ptap"] + 145
    c.box("m1", sk.m1[1].x1, y_vsp - 115, sk.m1[1].x2, sk.m1[1].y1 + 10)
    c.box("m1", x_sp - 115, y_vsp - 115, sk.m1[1].x2, y_vsp + 115)
    # ================= ladder current: PMOS mirror (MLP1 diode on LPD, MLP2 into TAP15) above the bus
    y_p0 = 31800
    mp = dchain(c, D, XS + 600, y_p0, "pfet", ["LPD", "VDDA", "TAP15"], ["LPD", "LPD"], ["XMLP1", "XMLP2"],
                ext_top=640)
    y_pb = y_p0 + mp.w + 475
    gate_bar(c, mp, y_pb, [mp.cx[1]])
    K.mcon(c, mp.cx[1], y_pb, horiz=True)
    c.box("m1", mp.m1[0].x1, mp.m1[0].y2 - 10, mp.m1[0].x2, y_pb + 115)
    x_lpd = sk.cx[2]
    c.box("m1", mp.m1[0].x1, y_pb - 115, x_lpd + 130, y_pb + 115)
    K.stack(c, x_lpd, y_pb, "m1", "m3", horiz=False)
    K.stack(c, x_lpd, y_s0 + sk.w // 2, "m1", "m3", horiz=False)
    c.box("m3", x_lpd - 165, y_s0 + sk.w // 2 - 165, x_lpd + 165, y_pb + 165)
    # TAP15 down onto the ladder's tap-15 join (right end)
    j15 = heads[14].hi
    c.box("m1", mp.m1[2].x1, j15.y1 + 85, mp.m1[2].x2, mp.m1[2].y1 + 10)
    c.box("m1", mp.m1[2].x1, j15.y1 + 85, j15.x1 + 200, j15.y1 + 385)
    nw = R(mp.diff.x1 - 180, mp.diff.y1 - 180, mp.diff.x2 + 180 + 900, mp.diff.y2 + 180)
    c.add("nwell", nw)
    ntp = R(mp.diff.x2 + 400, mp.diff.y1, mp.diff.x2 + 690, mp.diff.y2)
    K.tap_bar(c, ntp, "n")
    ctx.update(mp=mp, sk=sk, ntap_mp=ntp, x_sp=x_sp)
    analog_sense(c, devs, ctx)


def analog_sense(c: Cell, devs, ctx):
    """Swap crossbar (transmission gates), its and the enable's inverters, the reference cell's gate switch,
    the reference cell itself, and the analog supplies and ports."""
    D = ctx["D"]
    XS = ctx["xs"]
    # met3 risers of the crossbar's nets (x)
    xr = {"SA": XS + 7000, "SENSE": XS + 7700, "REF": XS + 8400, "SB": XS + 11100, "SWAP": XS + 12300,
          "SWAPB": XS + 13000, "VDDA": XS + 14300}
    # ================= swap crossbar: NMOS strip (SWAPB on top) and PMOS strip (above it)
    nn = ["SA", "SENSE", "SB", "REF"]
    dn, dp = devs["XMNS1"], devs["XMPS1"]
    wn, wp = dn.w // 2, dp.w // 4
    tgn = dict(kind="nfet", w=wn, l=dn.l, diff_nets=nn * 2 + ["SA"], gate_nets=["SWAPB", "SWAP"] * 4,
               up=["SA", "SB"], down=["SENSE", "REF"], top_gates=["SWAPB"])
    tgp = dict(kind="pfet", w=wp, l=dp.l, diff_nets=nn * 4 + ["SA"], gate_nets=["SWAP", "SWAPB"] * 8,
               up=["SENSE", "REF"], down=["SA", "SB"], top_gates=["SWAPB"])
    nmap = {("SA", "SWAPB"): "XMNS1", ("SENSE", "SWAP"): "XMNS3", ("SB", "SWAPB"): "XMNS2",
            ("REF", "SWAP"): "XMNS4"}
    pmap = {("SA", "SWAP"): "XMPS1", ("SENSE", "SWAPB"): "XMPS3", ("SB", "SWAP"): "XMPS2",
            ("REF", "SWAPB"): "XMPS4"}
    for spec, mp_, w in ((tgn, nmap, wn), (tgp, pmap, wp)):
        for k, g in enumerate(spec["gate_nets"]):
            a, b = spec["diff_nets"][k], spec["diff_nets"][k + 1]
            D.finger(mp_[(a, g)], a, g, b, w)
    sn = mos_strip(c, XS + 6500, 37000, **tgn, rail_gap=300)
    y_p = sn.bbox.y2 + 200 + 1485
    sp = mos_strip(c, XS + 6000, y_p, **tgp, rail_gap=300)
    # rails out to their risers; SA / SB risers run down to the sense resistors
    for st in (sn, sp):
        for net, rail in st.rails.items():
            x = xr[net]
            c.box("m2", min(rail.x1, x - 185), rail.y1, max(rail.x2, x + 185), rail.y2)
            K.via2(c, x, rail.cy)
    ys = {net: [r.cy for st in (sn, sp) for n2, r in st.rails.items() if n2 == net] for net in nn}
    for net, ybot in (("SA", 1350), ("SB", 1350)):
        x = xr[net]
        K.via1(c, x, ybot, horiz=True)
        K.via2(c, x, ybot, horiz=True)
        c.box("m3", x - 165, ybot - 165, x + 165, max(ys[net]) + 165)
    c.box("m3", xr["SENSE"] - 165, min(ys["SENSE"]) - 165, xr["SENSE"] + 165, max(ys["SENSE"]) + 165)
    # gates: both strips' SWAP / SWAPB landings (right end) to their risers
    yg = {"SWAP": [], "SWAPB": []}
    for st in (sn, sp):
        for net, pins in st.gate_pins.items():
            p = pins[1]
            K.via1(c, p.cx, p.cy, horiz=False, m2_horiz=True)
            c.box("m2", p.cx - 130, p.cy - 130, xr[net] + 185, p.cy + 130)
            K.via2(c, xr[net], p.cy)
            yg[net].append(p.cy)
    # n-well of the PMOS strip, with an n+ tap column at its left
    nwp = R(sp.diff.x1 - 180 - 1000, sp.diff.y1 - 180, sp.diff.x2 + 180, sp.diff.y2 + 180)
    c.add("nwell", nwp)
    ntp = R(sp.diff.x1 - 900, sp.diff.y1, sp.diff.x1 - 610, sp.diff.y2)
    K.tap_bar(c, ntp, "n")
    ctx.update(xr=xr, sn=sn, sp=sp, yg=yg, ys=ys, nwp=nwp, ntp_tg=ntp)
    analog_logic(c, devs, ctx)


def analog_logic(c: Cell, devs, ctx):
    """SWAP and CALEN inverters (one pair of chains with shared gates), the reference cell's gate switch (GR:
    MPGR/MPDR on CALENB, MNGR on CALEN), the reference cell, supplies and ports."""
    D = ctx["D"]
    XS = ctx["xs"]
    xr = ctx["xr"]
    ports = ctx["ports"]
    G = 300                                         # contact-to-gate spacing in the logic chains
    y_lp = ctx["sp"].bbox.y2 + 800                  # PMOS row bottom
    # L1: inverters, gates CALEN (left) and SWAP (right); outputs CALENB (left column), SWAPB (right)
    x1 = XS + 6600
    p1 = dchain(c, D, x1, y_lp, "pfet", ["CALENB", "VDDA", "SWAPB"], ["CALEN", "SWAP"], ["XMPCE", "XMPSW"],
                gap=G)
    # L2: GR switch to VCASC (MPGR) and pull-down (MPDR) on one gate (CALENB), GR on their left contacts;
    # L3 (MNGR, gate CALEN) left of L2, its GR contact facing L2's
    x3 = XS + 600
    x2 = x3 + K.chain_x(0, [150], G)[2] + T.DIFF_S
    p3 = dchain(c, D, x2, y_lp, "pfet", ["GR", "VCASC"], ["CALENB"], ["XMPGR"], gap=G)
    y_ln = y_lp + max(p1.w, p3.w) + 1500           # NMOS row bottom
    n1 = dchain(c, D, x1, y_ln, "nfet", ["CALENB", "VSSA", "SWAPB"], ["CALEN", "SWAP"], ["XMNCE", "XMNSW"],
                gap=G)
    n2 = dchain(c, D, x2, y_ln, "nfet", ["GR", "VSSA"], ["CALENB"], ["XMPDR"], gap=G)
    n3 = dchain(c, D, x3, y_ln, "nfet", ["VCASC", "GR"], ["CALEN"], ["XMNGR"], gap=G)
    for a, b in ((p1, n1), (p3, n2)):
        for gx, l in zip(a.gx, a.gl):
            c.box("poly", gx - l // 2, a.y0 + a.w, gx + l // 2, b.y0)
    ya = y_lp + max(p1.w, p3.w) + T.PC_PDIFF_S + T.LICON // 2
    yb = ya + 560
    c.box("poly", n3.gx[0] - 75, ya, n3.gx[0] + 75, n3.y0)
    # gate contacts in the gap: CALEN (L1 left gate, level a) joined by li to MNGR's gate; SWAP (L1 right,
    # level b); CALENB (L2 gate, level b)
    K.polycon(c, p1.gx[0], ya, horiz=False)
    K.polycon(c, n3.gx[0], ya, horiz=False)
    c.box("li", n3.gx[0], ya - 85, p1.gx[0], ya + 85)
    K.polycon(c, p1.gx[1], yb, horiz=False)
    K.polycon(c, p3.gx[0], yb, horiz=False)
    # outputs: CALENB (L1 left contacts), SWAPB (L1 right), GR (L2 left contacts, and MNGR's right one)
    for a, b, k in ((p1, n1, 0), (p1, n1, 2), (p3, n2, 0)):
        c.box("m1", a.m1[k].x1, a.m1[k].y1, a.m1[k].x2, b.m1[k].y2)
    c.box("m1", n3.m1[1].x1, n2.m1[0].y1, n2.m1[0].x2, n2.m1[0].y1 + 230)
    # CALENB to L2's gate: met2 from the CALENB column to the gate contact
    K.mcon(c, p3.gx[0], yb, horiz=False)
    K.via1(c, p3.gx[0], yb, horiz=False, m2_horiz=True)
    K.via1(c, p1.cx[0], yb, horiz=False, m2_horiz=True)
    c.box("m2", p3.gx[0], yb - 130, p1.cx[0], yb + 130)
    # VCASC: MPGR's right contact down, MNGR's left contact down past the PMOS row, met2 between
    y_vc = y_lp - 500
    c.box("m1", p3.m1[1].x1, y_vc - 160, p3.m1[1].x2, p3.m1[1].y1 + 10)
    c.box("m1", n3.m1[0].x1, y_vc - 160, n3.m1[0].x2, n3.m1[0].y1 + 10)
    for x in (p3.cx[1], n3.cx[0]):
        K.via1(c, x, y_vc, horiz=False)
    c.box("m2", n3.cx[0] - 130, y_vc - 130, p3.cx[1] + 130, y_vc + 130)
    ports["VCASC"] = ("m2", R(n3.cx[0] - 130, y_vc - 130, n3.cx[0] + 130, y_vc + 130))
    # SWAP in from its riser (met2 across at level b), SWAPB out to its riser (above the NMOS row)
    K.mcon(c, p1.gx[1], yb, horiz=False)
    K.via1(c, p1.gx[1], yb, horiz=False, m2_horiz=True)
    c.box("m2", p1.gx[1], yb - 130, xr["SWAP"] + 185, yb + 130)
    K.via2(c, xr["SWAP"], yb)
    c.box("m3", xr["SWAP"] - 165, min(ctx["yg"]["SWAP"]) - 165, xr["SWAP"] + 165, yb + 165)
    ports["SWAP"] = ("m3", R(xr["SWAP"] - 165, yb - 165, xr["SWAP"] + 165, yb + 165))
    ysb = y_ln + n1.w + 500
    c.box("m1", n1.m1[2].x1, n1.m1[2].y2 - 10, n1.m1[2].x2, ysb + 160)
    K.via1(c, p1.cx[2], ysb, horiz=False, m2_horiz=True)
    c.box("m2", p1.cx[2] - 130, ysb - 130, xr["SWAPB"] + 185, ysb + 130)
    K.via2(c, xr["SWAPB"], ysb)
    c.box("m3", xr["SWAPB"] - 165, min(ctx["yg"]["SWAPB"]) - 165, xr["SWAPB"] + 165, ysb + 165)
    # CALEN port on L1's CALEN gate contact (li -> met1)
    K.mcon(c, p1.gx[0], ya, horiz=False)
    c.box("m1", p1.gx[0] - 115, ya - 200, p1.gx[0] + 115, ya + 200)
    ports["CALEN"] = ("m1", R(p1.gx[0] - 115, ya - 145, p1.gx[0] + 115, ya + 145))
    # n-well over the logic PMOS (joins the crossbar PMOS well below), n+ tap
    nwl = R(p3.diff.x1 - 180, ctx["nwp"].y2 - 10, p1.diff.x2 + 180 + 900, y_lp + max(p1.w, p3.w) + 180)
    c.add("nwell", nwl)
    ntl = R(p1.diff.x2 + 400, y_lp, p1.diff.x2 + 690, y_lp + max(p1.w, p3.w))
    K.tap_bar(c, ntl, "n")
    ctx.update(p1=p1, n1=n1, p3=p3, n2=n2, n3=n3, y_ln=y_ln, nwl=nwl)
    analog_ref(c, devs, ctx)


def analog_ref(c: Cell, devs, ctx):
    """Reference cell (16 tail units on VB, 16 cascodes on GR), then supplies, the VB/REF/GR/VDDA/VSSA wiring
    and the remaining ports."""
    D = ctx["D"]
    XS = ctx["xs"]
    bus_y = ctx["bus_y"]
    xr = ctx["xr"]
    rt, rc = devs["XMRT"], devs["XMRC"]
    nt = 8                                          # fingers per tail chain (two chains)
    x0 = XS + 16500
    y_ba = 45100                                    # chain A gate bar (VB)
    ya0 = y_ba + 475
    nets_t = [("VSSA" if k % 2 == 0 else "RT") for k in range(nt + 1)]
    ca = dchain(c, D, x0, ya0, "nfet", nets_t, ["VB"] * nt, ["XMRT"] * nt, ext_bot=ya0 - y_ba + 165)
    y_bb = ya0 + ca.w + 520
    yb0 = y_bb + 475
    cb = dchain(c, D, x0, yb0, "nfet", nets_t, ["VB"] * nt, ["XMRT"] * nt, ext_bot=yb0 - y_bb + 165)
    x_vb = x0 + K.chain_x(0, [rt.l] * nt)[2] + 500
    for ch, y in ((ca, y_ba), (cb, y_bb)):
        c.box("poly", ch.gx[0] - ch.gl[0] // 2, y - 165, x_vb + 200, y + 165)
        K.polycon(c, x_vb, y, horiz=True)
        K.stack(c, x_vb, y, "li", "m3", horiz=False)
    c.box("m3", x_vb - 165, y_ba - 165, x_vb + 165, y_bb + 165)
    # chain A: VSSA down onto the filter capacitors' top tap row; RT up to a met2 bar
    y_rta = ca.y0 + ca.w + 250
    y_vsb = cb.y0 - 250
    for k, x in enumerate(ca.cx):
        pad = ca.m1[k]
        if k % 2 == 0:
            c.box("m1", pad.x1, ctx["y_ct2"] + 100, pad.x2, pad.y1 + 10)
        else:
            c.box("m1", pad.x1, pad.y2 - 10, pad.x2, y_rta + 160)
            K.via1(c, x, y_rta, horiz=False)
    c.box("m2", ca.cx[1] - 130, y_rta - 130, ca.cx[-2] + 130, y_rta + 130)
    # chain B: VSSA down to a met2 bar (joined to chain A's last VSSA contact), RT up to the cascodes' RT bar
    for k, x in enumerate(cb.cx):
        pad = cb.m1[k]
        if k % 2 == 0:
            c.box("m1", pad.x1, y_vsb - 160, pad.x2, pad.y1 + 10)
            K.via1(c, x, y_vsb, horiz=False)
    c.box("m1", ca.m1[-1].x1, ca.m1[-1].y2 - 10, ca.m1[-1].x2, y_vsb + 160)
    c.box("m2", cb.cx[0] - 130, y_vsb - 130, cb.cx[-1] + 130, y_vsb + 130)
    # cascodes: [RT REF RT ... RT] on GR
    nc = 16
    y_rtb = cb.y0 + cb.w + 600
    yc0 = y_rtb + 600
    nets_c = [("RT" if k % 2 == 0 else "REF") for k in range(nc + 1)]
    cc = dchain(c, D, x0, yc0, "nfet", nets_c, ["GR"] * nc, ["XMRC"] * nc, ext_top=T.PC_DIFF_S + 400)
    y_gr = yc0 + cc.w + T.PC_DIFF_S + T.LICON // 2 + 100
    x_gr = cc.gx[-1] + 600
    c.box("poly", cc.gx[0] - 75, y_gr - 165, x_gr + 200, y_gr + 165)
    K.polycon(c, x_gr, y_gr, horiz=True)
    y_ref = y_gr + 700
    for k, x in enumerate(cb.cx):
        if k % 2:
            pad = cb.m1[k]
            c.box("m1", pad.x1, pad.y2 - 10, pad.x2, y_rtb - 250 + 160)
            K.via1(c, x, y_rtb - 250, horiz=False)
    for k, x in enumerate(cc.cx):
        pad = cc.m1[k]
        if k % 2 == 0:
            c.box("m1", pad.x1, y_rtb + 250 - 160, pad.x2, pad.y1 + 10)
            K.via1(c, x, y_rtb + 250, horiz=False)
        else:
            c.box("m1", pad.x1, pad.y2 - 10, pad.x2, y_ref + 160)
            K.via1(c, x, y_ref, horiz=False)
    c.box("m2", cc.cx[0] - 130, y_rtb - 410, cb.cx[-2] + 130, y_rtb + 410)
    # RT: chain A's bar up to the cascodes' bar on met3
    K.via2(c, ca.cx[1], y_rta)
    K.via2(c, ca.cx[1], y_rtb)
    c.box("m3", ca.cx[1] - 165, y_rta - 165, ca.cx[1] + 165, y_rtb + 165)
    # REF: the cascodes' drains, met2 left to the crossbar's REF riser
    c.box("m2", xr["REF"] - 185, y_ref - 130, cc.cx[-2] + 130, y_ref + 130)
    K.via2(c, xr["REF"], y_ref)
    ysr = ctx["ys"]["REF"]
    c.box("m3", xr["REF"] - 165, min(ysr) - 165, xr["REF"] + 165, y_ref + 165)
    # GR: from the switch (L2's GR column) on met2 to the cascodes' gate contact
    n2 = ctx["n2"]
    c.box("m1", n2.m1[0].x1, n2.m1[0].y2 - 10, n2.m1[0].x2, y_gr + 160)
    K.via1(c, n2.cx[0], y_gr, horiz=False)
    c.box("m2", n2.cx[0] - 130, y_gr - 130, x_gr + 130, y_gr + 130)
    K.mcon(c, x_gr, y_gr, horiz=True)
    K.via1(c, x_gr, y_gr, horiz=True)
    # VB: from the sink's VB riser up and across on met4 to the tail chains' gate contacts
    sk = ctx["sk"]
    x_vbr = sk.cx[1]
    K.via3(c, x_vbr, y_ba, horiz=False)
    c.box("m3", x_vbr - 165, bus_y[8], x_vbr + 165, y_ba + 365)
    c.box("m4", x_vbr - 165, y_ba - 165, x_vb + 165, y_ba + 165)
    K.via3(c, x_vb, y_ba, horiz=False)
    ctx.update(ca=ca, cb=cb, cc=cc)
    supplies(c, devs, ctx)


def supplies(c: Cell, devs, ctx):
    XS = ctx["xs"]
    bus_y = ctx["bus_y"]
    xr = ctx["xr"]
    ports = ctx["ports"]
    x_sp = ctx["x_sp"]
    # ---- VSSA spine (met1) right of the slices, joining the slices' tap rows; top tap row over the column
    rows = ctx["rows_vssa"]
    y_hi = ctx["ytop"] + 290
    c.box("m1", x_sp - 115, rows[0].y1, x_sp + 115, y_hi)
    for r in rows:
        c.box("m1", r.x2 - 10, r.y1, x_sp + 115, r.y2)
    top = _tap_row(c, XS + 600, XS + 15000, ctx["ytop"])
    c.box("m1", x_sp - 115, top.y1, top.x1 + 10, top.y2)
    # logic NMOS sources up to the top tap row
    for ch, k in ((ctx["n1"], 1), (ctx["n2"], 1)):
        pad = ch.m1[k]
        c.box("m1", pad.x1, pad.y2 - 10, pad.x2, top.y1 + 10)
    # spine -> filter capacitors' top tap row (and through it the reference cell and the comparator) on met4
    y_v = ctx["y_ct2"] + 145
    K.stack(c, x_sp, y_v, "m1", "m4", horiz=False)
    x_vc = ctx["caps"]["XMCIP"].cx[0]
    K.stack(c, x_vc, y_v, "m1", "m4", horiz=False)
    c.box("m4", x_sp - 165, y_v - 165, x_vc + 165, y_v + 165)
    ports["VSSA"] = ("m1", R(x_sp - 115, rows[0].y2 + 200, x_sp + 115, rows[0].y2 + 600))
    # ---- VDDA riser (met3) with met2 branches
    xv = xr["VDDA"]
    rr = ctx["rr"]
    yv0 = 9750
    c.box("m1", rr["XRB"].hi.x2 - 10, yv0 - 150, rr["XRB"].hi.x2 + 600, yv0 + 150)
    K.via1(c, rr["XRB"].hi.x2 + 400, yv0, horiz=True)
    c.box("m2", rr["XRB"].hi.x2 + 400, yv0 - 130, xv + 185, yv0 + 130)
    branches = [yv0]
    mp = ctx["mp"]
    y_mp = mp.y0 + mp.w // 2
    K.via1(c, mp.cx[1], y_mp, horiz=False)
    K.via1(c, ctx["ntap_mp"].cx, y_mp, horiz=False)
    c.box("m2", mp.cx[1] - 130, y_mp - 130, xv + 185, y_mp + 130)
    branches.append(y_mp)
    nt = ctx["ntp_tg"]
    K.via1(c, nt.cx, nt.cy, horiz=False)
    c.box("m2", nt.cx - 130, nt.cy - 130, xv + 185, nt.cy + 130)
    branches.append(nt.cy)
    p1 = ctx["p1"]
    y_p1 = p1.y0 + p1.w // 2
    K.via1(c, p1.cx[1], y_p1, horiz=False)
    c.box("m2", p1.cx[1] - 130, y_p1 - 130, xv + 185, y_p1 + 130)
    branches.append(y_p1)
    # the comparator's n-well ring (its VDDA) from the left, clear of its own met2
    ci, cpin = ctx["ci"], ctx["cpin"]
    x_nr = cpin["VDDA"].x1 + 115
    y_cv = ctx["y_cmp"] + 5000
    K.via1(c, x_nr, y_cv, horiz=False)
    c.box("m2", xv - 185, y_cv - 130, x_nr + 130, y_cv + 130)
    branches.append(y_cv)
    for y in branches:
        K.via2(c, xv, y)
    c.box("m3", xv - 165, min(branches) - 165, xv + 165, max(branches) + 165)
    ports["VDDA"] = ("m3", R(xv - 165, max(branches) - 165, xv + 165, max(branches) + 165))
    # ---- remaining ports: CLKC (comparator clock pad), Q (comparator's Q line), SENSE, VB
    clk = cpin["CLK"]
    c.box("m3", clk.x1, clk.y1, clk.x2, clk.y2)
    ports["CLKC"] = ("m3", clk)
    q = cpin["Q"]
    xq = ctx["cmp_box"].x1 - 600
    c.box("m4", xq, q.y1, q.x2, q.y2)
    ports["Q"] = ("m4", R(xq, q.y1, xq + 330, q.y2))
    ys = ctx["ys"]["SENSE"]
    ports["SENSE"] = ("m3", R(xr["SENSE"] - 165, min(ys) - 165, xr["SENSE"] + 165, min(ys) + 165))
    ports["VB"] = ("m2", R(-200, bus_y[8] - 130, 130, bus_y[8] + 130))
    ctx["D"].check([d for d in devs if not d.startswith(("XMMX", "XMDVT"))])


# ---- planted faults (each applied to a fresh build) ------------------------------------------------

def fault_vssa_vssd_short(cell: Cell):
    """Analog and digital ground shorted: the register band's VSSD strap (met2) extended up over the n-well
    ring and dropped (via1) onto the selector's VSSA tap row. LVS must fail (VSSA and VSSD merge)."""
    y_tap = 4 * ROW_H + RING_GAP + K.NW_RING_W + 400 + 145          # the tap row under the tree (its centre)
    x = 230
    cell.box("m2", x - 130, 4 * ROW_H, x + 130, y_tap + 130)
    cell.box("m2", x - 130, y_tap - 130, 800 + 130, y_tap + 130)
    K.via1(cell, 800, y_tap, horiz=False)


def fault_no_cmp_substrate_ring(cell: Cell):
    """The comparator instance without its p+ substrate ring (the comparator cell's own fault, applied to the
    cell placed in `cal`): the ring check on the cal layout must fail."""
    from . import cmp as CMP
    inst = next(i for i in cell.insts if i.cell.name == CMP.TOP)
    CMP.fault_no_substrate_ring(inst.cell)


FAULTS = {
    "vssa_vssd_short": fault_vssa_vssd_short,
    "no_cmp_substrate_ring": fault_no_cmp_substrate_ring,
}
