"""Calibration block layout (`cal`): the comparator (an instance of the `cmp_strongarm` cell, as in the
schematic), the sense resistors with their swap crossbar and input filter, the reference cell, the trim ladder,
and per MSB cell a 4-bit trim register, a 16:1 selector and the VT decoupling capacitor. Sizes and nets come
from the schematic generator (layout.cells_cal.schematic_devices: analysis/sizing.json through
xschem/generate.py); nothing is typed twice.

Floorplan (y up; about 208 x 62 um at the present sizes):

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

Every position that depends on a device size is derived from it (`floorplan()` and the analog functions):
the tree's level pitch from the switch width, the bus height from the tree and the ladder sink, the VT and
filter capacitors' finger plans (rows of equal fingers no taller than latch-up allows between their tap rows,
`finger_plan`), the filter above the comparator's actual extent, the reference cell above the filter, the
crossbar above the ladder mirror, the GR/REF lines above the logic, the comparator's input lines at free
heights. build() ends with a self-check (`Groups`): the device, tap, resistor and well shapes of different
parts of the floorplan must keep the rules' spacings, else GeometryError names the two parts, instead of
drawing an illegal layout.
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
ISL = 1380                 # level-0 island pitch (an island: two L = 0.15 um fingers, 1110 nm, + diffusion spacing)
MUX_PITCH_MIN = 1900       # minimum row pitch of the tree levels (see mux_pitch)
BUS_PITCH_MIN = 560        # also the trim ladder's stripe pitch (0.35 um + 0.21 um spacing)
RING_GAP = 400             # register rows to the n-well ring
Y_PTAP = 4 * ROW_H + RING_GAP + K.NW_RING_W + 400     # the selector's p-tap row (VSSA) above the band's ring
LU_H_MAX = 27500           # tallest MOS-capacitor finger between its two tap rows (LU.2: every point of the
                           # diffusion < 15 um from a p-tap; the farthest lies (W + 1.6 um) / 2 from one)


class GeometryError(ValueError):
    """The generator would draw overlapping or too-close devices (raised by the self-check in build())."""


# device layer classes the self-check compares between groups, and the spacing each pair needs (nm): the
# rules of sky130A that separate unrelated devices (difftap.3, poly.4/.2, poly.9, nwell.2/difftap.8,
# nwell.7 / dnwell.3); 0: must not overlap
CLASSES = {"diff": ("ndiff", "pdiff", "psd", "nsd", "ndc", "pdc", "psc", "nsc"), "poly": ("poly", "pc"),
           "res": ("xhrpoly", "xpc"), "nwell": ("nwell",), "dnwell": ("dnwell",)}
SPACING = {("diff", "diff"): T.DIFF_S, ("diff", "poly"): T.POLY_DIFF_S, ("poly", "poly"): T.POLY_S,
           ("diff", "res"): K.RES_DIFF_S, ("poly", "res"): K.RES_DIFF_S, ("res", "res"): K.RES_DIFF_S,
           ("diff", "nwell"): T.NWELL_S_NDIFF, ("nwell", "nwell"): T.NWELL_S, ("dnwell", "nwell"): K.DNW_NWELL_S,
           ("dnwell", "dnwell"): 6300, ("diff", "dnwell"): 0, ("dnwell", "poly"): 0, ("dnwell", "res"): 0,
           ("nwell", "res"): 0}
_CLASS_OF = {layer: k for k, v in CLASSES.items() for layer in v}


def _dist(a: Rect, b: Rect) -> float:
    dx = max(0, a.x1 - b.x2, b.x1 - a.x2)
    dy = max(0, a.y1 - b.y2, b.y1 - a.y2)
    return (dx * dx + dy * dy) ** 0.5


class Groups:
    """Which part of the floorplan each drawn shape belongs to (`mark(name)` starts a part; None: wiring,
    not checked), and the self-check that no two parts' devices, taps, resistors or wells come closer than
    the rules allow. A part is drawn as one unit with its own spacing; two parts never share a device layer
    shape, so any conflict between them means the floorplan no longer fits the device sizes."""

    def __init__(self, cell: Cell):
        self.cell = cell
        self.marks: list[tuple[int, str | None]] = [(0, None)]
        self.extra: dict[str, list[tuple[str, Rect]]] = {}

    def mark(self, name: str | None):
        self.marks.append((len(self.cell.rects), name))

    def add_inst(self, name: str, inst):
        self.extra.setdefault(name, []).extend((layer, inst.rect(r)) for layer, r in inst.cell.rects)

    def shapes(self) -> dict[str, dict[str, list[Rect]]]:
        out: dict[str, dict[str, list[Rect]]] = {}
        bounds = self.marks + [(len(self.cell.rects), None)]
        for (i0, name), (i1, _) in zip(bounds, bounds[1:]):
            if name is None:
                continue
            for layer, r in self.cell.rects[i0:i1]:
                if layer in _CLASS_OF:
                    out.setdefault(name, {}).setdefault(_CLASS_OF[layer], []).append(r)
        for name, lst in self.extra.items():
            for layer, r in lst:
                if layer in _CLASS_OF:
                    out.setdefault(name, {}).setdefault(_CLASS_OF[layer], []).append(r)
        return out

    def check(self) -> list[str]:
        """Conflicts between parts, as messages (empty: none)."""
        sh = self.shapes()

        def bb(rs):
            b = rs[0]
            for r in rs[1:]:
                b = b.union(r)
            return b
        bbs = {g: {k: bb(v) for k, v in d.items()} for g, d in sh.items()}
        names = sorted(sh)
        out = []
        for i, ga in enumerate(names):
            for gb in names[i + 1:]:
                for (ka, kb), sp in SPACING.items():
                    for ka_, kb_ in {(ka, kb), (kb, ka)}:
                        if ka_ not in bbs[ga] or kb_ not in bbs[gb]:
                            continue
                        if not (bbs[ga][ka_].overlaps(bbs[gb][kb_]) or _dist(bbs[ga][ka_], bbs[gb][kb_]) < sp):
                            continue
                        for ra in sh[ga][ka_]:
                            if not (ra.overlaps(bbs[gb][kb_]) or _dist(ra, bbs[gb][kb_]) < sp):
                                continue
                            hit = next((rb for rb in sh[gb][kb_] if ra.overlaps(rb) or _dist(ra, rb) < sp), None)
                            if hit is not None:
                                out.append(f"{ga} ({ka_} {_um(ra)}) and {gb} ({kb_} {_um(hit)}): "
                                           f"{'overlap' if ra.overlaps(hit) else f'{_dist(ra, hit):.0f} nm apart'}"
                                           f", need {sp} nm")
                                break
        return out


def _um(r: Rect) -> str:
    return f"({r.x1 / 1000:.3f}, {r.y1 / 1000:.3f})-({r.x2 / 1000:.3f}, {r.y2 / 1000:.3f}) um"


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


def mux_pitch(w: int) -> int:
    """Row pitch of the tree levels for switch width w: below a level's diffusion lie its QN_b li line
    (y - 360), its Q_b poly line (y - 810, poly.2 to the next level's gate ends) and the output jog (met1,
    y - 1225, met1.2 to the next level's contact pads at its diffusion top)."""
    return max(MUX_PITCH_MIN, w + 1480)


def mux_y(b: int, pl: dict) -> int:
    return pl["y_l0"] - pl["mux_pitch"] * b


def selector(c: Cell, F, k: int, sx: int, taps_line: dict, bus_y: list[int], y_track_from: dict, pl: dict):
    """Slice k's 16:1 tree. Level b islands: [in_a | QN_b | out | Q_b | in_c]; QN_b fingers contacted on an li
    line below the row, Q_b fingers on a poly line below that; middles go down to the next level with a met1
    jog; level-0 inputs go up to the tap bus; the output (VT) goes to met3 at TR_VT."""
    w, l = F["w"], F["l"]
    vt_y = None
    for b in range(N_BITS):
        y = mux_y(b, pl)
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
                c.box("m1", xin - 115, mux_y(b + 1, pl) + 410, xin + 115, yj + 115)
            else:
                vt_y = y - 1225 + pl["mux_pitch"]           # between level 3 and level 2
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


def finger_plan(w_total: int, l: int, width: int, rows_max: int = 4) -> tuple[int, list[int]]:
    """(fingers per row, finger width of each row) for a MOS capacitor of total width w_total and length l in
    a column `width` wide: each row one chain of equal fingers, rows within 5 nm of each other in height,
    every finger at most LU_H_MAX tall (tap rows above and below every row); fewest rows first, then the
    most fingers per row that fit. (netgen adds the widths of parallel fingers.) Raises if no plan exists."""
    if K.chain_x(0, [l])[2] > width:
        raise ValueError(f"cal layout: a MOS capacitor finger of L {l} nm does not fit in {width} nm")
    nf_max = 1
    while K.chain_x(0, [l] * (nf_max + 1))[2] <= width:
        nf_max += 1
    for rows in range(1, rows_max + 1):
        for nf in range(nf_max, 0, -1):
            if w_total % (5 * nf):
                continue
            units = w_total // nf // 5                    # one row-set's height in 5 nm units
            ws = [5 * (units // rows + (1 if r < units % rows else 0)) for r in range(rows)]
            if max(ws) <= LU_H_MAX and min(ws) >= 420:
                return nf, ws
    raise ValueError(f"cal layout: no finger plan for a MOS capacitor W {w_total} nm L {l} nm in {width} nm "
                     f"(<= {LU_H_MAX} nm per finger, <= {rows_max} rows)")


DEC_TAP_GAP = 900          # decap row: tap row top to diffusion (the gate bar and its contact lie between)
DEC_TOP_GAP = 300          # decap row: diffusion top to the next tap row


def decap(c: Cell, sx: int, y_tap0: int, ws: list[int], l: int, n_f: int, net: str, x_tr: int) -> dict:
    """The VT decoupling NMOS of one slice: rows of n_f fingers of width ws[r] (gate `net`), source/drain VSSA, each
    row on a poly bar with a gate contact at x_tr (li -> met3), between p+ tap rows (latch-up: every point
    within 15 um of a tap). y_tap0: the bottom tap row. Returns the chains, the bars' y, the tap rows' y."""
    cw = K.chain_x(0, [l] * n_f)[2]
    x0 = sx + (SW - cw) // 2
    out = {"chains": [], "ybar": [], "taps": [y_tap0], "x0": x0, "x1": x0 + cw}
    y_t = y_tap0
    for w in ws:
        y0 = y_t + 290 + DEC_TAP_GAP
        ybar = y0 - T.PC_DIFF_S - T.LICON // 2 - 200
        ch = K.chain(c, x0, y0, "nfet", w, ["VSSA"] * (n_f + 1), [(net, l)] * n_f, ext_bot=y0 - ybar + 165)
        bx1 = min(ch.gx[0] - l // 2, x_tr - 200)
        bx2 = max(ch.gx[-1] + l // 2, x_tr + 200)
        c.box("poly", bx1, ybar - 165, bx2, ybar + 165)
        K.polycon(c, x_tr, ybar, horiz=True)
        K.stack(c, x_tr, ybar, "li", "m3", horiz=False)
        y_t = y0 + w + DEC_TOP_GAP
        for pad in ch.m1:                     # sources/drains up to the tap row above
            c.box("m1", pad.x1, pad.y2 - 10, pad.x2, y_t + 100)
        out["chains"].append(ch)
        out["ybar"].append(ybar)
        out["taps"].append(y_t)
    return out


def floorplan(devs) -> dict:
    """The heights and pitches that depend on device sizes (nm), worked out before anything is drawn:
    the analog column left of the comparator stacks sense resistors, the ladder sink, the tap bus (whose
    height also sets the selector tree's), the ladder mirror, the crossbar and the logic; the slices stack
    the tree, the bus and the VT capacitors."""
    pl: dict = {}
    mx = devs["XMMX0_0_0"]
    isl = K.chain_x(0, [mx.l, mx.l])[2]
    if isl + T.DIFF_S > ISL:
        raise ValueError(f"cal layout: a selector island with L {mx.l} nm is {isl} nm wide, more than the "
                         f"{ISL - T.DIFF_S} nm the slice ({SW} nm, 8 islands) leaves")
    pl["mux_pitch"] = mux_pitch(mx.w)
    # sense resistors (bottom of the analog column); the ladder sink above them, below the bus
    pl["y_r0"] = 2700
    pl["res_top"] = pl["y_r0"] + max(devs[n].l for n in ("XRA", "XRB", "XRIP", "XRIN")) - K.RES_L_EXTRA \
        + K.RES_HEAD
    sa = devs["XMLSA"]
    pl["y_s0"] = max(pl["res_top"] + 800, Y_PTAP + 1480)
    pl["y_sb"] = pl["y_s0"] + sa.w + 475                     # the sink's gate bar
    # level 0 of the tree: above the tree's three lower levels, and the bus clear of the sink's gate bar
    pl["y_l0"] = max(Y_PTAP + 290 + 1290 + 3 * pl["mux_pitch"], pl["y_sb"] + 165 + 800 - mx.w - 500)
    lw = devs["XRL0"].w
    pl["bus_pitch"] = max(BUS_PITCH_MIN, lw + 210)
    pl["bus_y"] = [pl["y_l0"] + mx.w + 500 + pl["bus_pitch"] * i for i in range(16)]
    # sink chain contacts (x from the analog column's left edge): VB leaves the bus at the middle one
    pl["sink_cx"] = K.chain_x(600, [devs["XMLSB"].l, sa.l])[0]
    pl["y_p0"] = pl["bus_y"][-1] + 1680                      # ladder mirror (PMOS) above the bus
    return pl


def build() -> Cell:
    devs = K.schematic_devices(TOP)
    pl = floorplan(devs)
    c = Cell(TOP)
    G = Groups(c)
    n = N_MSB
    mx = devs["XMMX0_0_0"]
    F = {"w": mx.w, "l": mx.l, "dev": lambda k, b, j: devs[f"XMMX{k}_{b}_{j}"]}
    # ---- register band and its deep n-well
    G.mark("register band")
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
    assert y_ptap == Y_PTAP
    # ---- tap bus
    G.mark("trim ladder")
    taps = [f"TAP{i}" if i != 8 else "VB" for i in range(16)]
    taps_line = {t: i for i, t in enumerate(taps)}
    bus_y = pl["bus_y"]
    lad = ladder(c, devs, n * SW + 500 + K.RES_HEAD, bus_y, taps)
    G.mark(None)
    x_vb_tap = n * SW + pl["sink_cx"][1] + 185
    for i, y in enumerate(bus_y):
        c.box("m2", -200, y - 130, max(lad["x_end"][i], x_vb_tap if taps[i] == "VB" else 0) + 130, y + 130)
    # ---- selectors, tracks, decaps
    dv = devs["XMDVT0"]
    if any(devs[f"XMDVT{k}"].w != dv.w or devs[f"XMDVT{k}"].l != dv.l or devs[f"XMDVT{k}"].mult != 1
           for k in range(N_MSB)):
        raise ValueError("cal layout: the VT capacitors differ between slices")
    n_f, wdc = finger_plan(dv.w, dv.l, SW - 600)
    y_dec_tap = bus_y[-1] + 160 + 400
    pl["decap"] = (n_f, wdc)
    for k in range(n):
        sx = k * SW
        yt: dict = {}
        G.mark("selectors")
        vt_y = selector(c, F, k, sx, taps_line, bus_y, yt, pl)
        G.mark(None)
        for b in range(N_BITS):
            for kind, tr, ys in (("q", TR_Q[b], info["q"][k][b]), ("qn", TR_QN[b], info["qn"][k][b])):
                y_top = yt[(kind, b)][0]
                c.box("m3", sx + tr - 165, min(ys) - 165, sx + tr + 165, y_top + 165)
        G.mark("VT capacitors")
        dc = decap(c, sx, y_dec_tap, wdc, dv.l, n_f, f"VT{k}", sx + TR_VT)
        G.mark(None)
        ytop = dc["taps"][-1]
        # VT_k: from the tree on met3 over the capacitor(s) to the top edge
        c.box("m3", sx + TR_VT - 165, vt_y - 165, sx + TR_VT + 165, ytop + 290 + 600)
        c.label("m3", R(sx + TR_VT - 165, ytop + 290 + 270, sx + TR_VT + 165, ytop + 290 + 600), f"VT{k}",
                port=True)
    # ---- VSSA tap rows (continuous): under the tree, under, between and over the capacitors
    G.mark("selectors")
    rows_vssa = [_tap_row(c, 300, n * SW - 300, y_ptap)]
    G.mark("VT capacitors")
    rows_vssa += [_tap_row(c, 300, n * SW - 300, y) for y in dc["taps"]]
    G.mark(None)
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
               y_ptap=y_ptap, ytop=ytop, xs=n * SW, lad=lad, n=n, pl=pl, G=G)
    analog(c, devs, ctx)
    bad = G.check()
    if bad:
        raise GeometryError("cal layout: the floorplan does not fit the device sizes:\n  " + "\n  ".join(bad))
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


RES_PITCH_GAP = 590         # sense resistor stripes: spacing between neighbours (1.41 um stripes on 2 um)
M3_SPACE = 330 + T.M3_S     # met3 riser pitch (330 wide)


def cap_plan(w_total: int, l: int, width: int) -> tuple[int, int]:
    """(fingers, finger width) of an input filter capacitor: the most fingers for which two capacitors side
    by side (1 um apart) stay within `width` (the comparator's), else the fewest fingers that keep a finger
    within LU_H_MAX (the pair then is wider than the comparator)."""
    try:
        nf, wf = finger_plan(w_total, l, (width - 1000) // 2, rows_max=1)
        return nf, wf[0]
    except ValueError:
        pass
    for nf in range(2, 65):
        if w_total % nf == 0 and (w_total // nf) % 5 == 0 and w_total // nf <= LU_H_MAX:
            return nf, w_total // nf
    raise ValueError(f"cal layout: no finger plan for the filter capacitor W {w_total} nm L {l} nm")


def _track(inst, cell: Cell, port: str) -> Rect:
    """The met3 column under a port label of the comparator (its input track), in parent coordinates."""
    lab = next(lb.rect for lb in cell.labels if lb.text == port and lb.port is not None)
    cand = [r for layer, r in cell.rects if layer == "m3" and r.x1 <= lab.x1 and r.x2 >= lab.x2
            and r.y1 <= lab.y1 and r.y2 >= lab.y2]
    if not cand:
        raise GeometryError(f"cal layout: no met3 track under the comparator's {port} pin")
    return inst.rect(max(cand, key=lambda r: r.h))


def _free_y(y_pref: int, y_lo: int, y_hi: int, x1: int, x2: int, obstacles: list[Rect], w: int = 330,
            space: int = T.M4_S + 50) -> int:
    """The height nearest y_pref (within y_lo..y_hi) for a horizontal met4 line of width w from x1 to x2 that
    keeps `space` from every obstacle."""
    obs = [o for o in obstacles if o.x1 < x2 + space and o.x2 > x1 - space]
    for d in range(0, max(y_hi - y_lo, 0) + 5, 5):
        for y in (y_pref - d, y_pref + d):
            if not y_lo <= y <= y_hi:
                continue
            r = R(x1, y - w // 2, x2, y - w // 2 + w)
            if all(not r.grown(space).overlaps(o) for o in obs):
                return y
    raise GeometryError(f"cal layout: no free height for a met4 line from x {x1} to {x2} nm "
                        f"between y {y_lo} and {y_hi} nm")


def analog(c: Cell, devs, ctx):
    """The analog column right of the slices (see the module docstring); every device is checked against the
    schematic (Devs) and every schematic device must be drawn."""
    from . import cmp as CMP
    D = Devs(devs)
    G = ctx["G"]
    pl = ctx["pl"]
    for i in range(15):                     # the ladder's stripes (checked against the schematic in ladder())
        D.fingers[f"XRL{i}"] = [devs[f"XRL{i}"].w]
    XS = ctx["xs"]
    nw_out = ctx["nw_out"]
    # ================= x of the sense-resistor column: its RIP riser (met3, up to the filter) clear of the
    # ladder sink's LPD riser; the crossbar's risers move with it (XA: the column's shift)
    la = devs["XRA"]
    if devs["XRB"].l != la.l or any(devs[n].w != la.w for n in ("XRB", "XRIP", "XRIN")):
        raise ValueError("cal layout: the sense resistors RA/RB (and the filter's RIP/RIN) differ in size")
    r_pitch = la.w + RES_PITCH_GAP
    x_lpd = XS + pl["sink_cx"][2]
    x_res0 = max(XS + 4100, x_lpd + M3_SPACE - r_pitch)
    XA = x_res0 - 4100                      # == XS at the reference sizes
    ctx["xa"] = XA
    # ================= comparator (cmp_strongarm cell), bottom right, its bottom edge on the block's
    cc = CMP.build()
    cb = cc.bbox()
    x_cmp1 = max(XA + 15500, x_res0 + 5 * r_pitch + la.w // 2 + 695)
    x_cmp = x_cmp1 - cb.x1
    y_cmp = nw_out.y1 - cb.y1
    ci = c.place(cc, "xcmp", x_cmp, y_cmp)
    G.add_inst("comparator", ci)
    cmp_box = ci.bbox()
    cpin = {lb.text: ci.rect(lb.rect) for lb in cc.labels if lb.port is not None}
    x_inp, x_inn = cpin["INP"].cx, cpin["INN"].cx
    # ================= sense resistors with dummies: D RIP RA RB RIN D (RA, RB in the middle)
    G.mark("sense resistors")
    rr = {}
    y_r0 = pl["y_r0"]
    for i, nm in enumerate([None, "XRIP", "XRA", "XRB", "XRIN", None]):
        x = x_res0 + r_pitch * i
        if nm is None:
            K.res_high_po(c, x, y_r0, la.w, la.l, dummy=True)
        else:
            rr[nm] = K.res_high_po(c, x, y_r0, devs[nm].w, devs[nm].l)
            D.fingers[nm] = [devs[nm].w]
    G.mark(None)
    # nets at the heads: RA, RB: SA/SB below, VDDA above; RIP, RIN: SA/SB below, CIP/CIN above
    y_lo = rr["XRA"].lo.cy                  # the lower heads' straps (SA: RIP-RA, SB: RB-RIN)
    for a, b in (("XRIP", "XRA"), ("XRB", "XRIN")):
        c.box("m1", rr[a].lo.x1, y_lo - 150, rr[b].lo.x2, y_lo + 150)
    y_hi = rr["XRA"].hi.cy                  # RA, RB upper heads joined (VDDA)
    c.box("m1", rr["XRA"].hi.x1, y_hi - 150, rr["XRB"].hi.x2, y_hi + 150)
    for nm, net in (("XRA", ("SA", "VDDA")), ("XRB", ("SB", "VDDA")), ("XRIP", ("SA", "CIP")),
                    ("XRIN", ("SB", "CIN"))):
        if {devs[nm].pins["P"], devs[nm].pins["M"]} != set(net):
            raise ValueError(f"cal layout: {nm} is not between {net}")
    # ================= input filter capacitors above the comparator, between two tap rows
    dcp = devs["XMCIP"]
    if devs["XMCIN"].w != dcp.w or devs["XMCIN"].l != dcp.l:
        raise ValueError("cal layout: the filter capacitors differ in size")
    n_f, wcf = cap_plan(dcp.w, dcp.l, cb.w)
    wch = K.chain_x(0, [dcp.l] * n_f)[2]
    y_ct1 = cmp_box.y2 + 400
    y_c0 = y_ct1 + 1600
    ybar = y_c0 - 475
    G.mark("filter capacitors")
    caps = {}
    for nm, x0 in (("XMCIP", cmp_box.x1), ("XMCIN", cmp_box.x1 + wch + 1000)):
        net = devs[nm].pins["G"]
        ch = dchain(c, D, x0, y_c0, "nfet", ["VSSA"] * (n_f + 1), [net] * n_f, [nm] * n_f, w=wcf,
                    ext_bot=640)
        gate_bar(c, ch, ybar, pc=False)
        caps[nm] = ch
    cap_x1 = caps["XMCIP"].diff.x1
    cap_x2 = caps["XMCIN"].diff.x2
    y_ct2 = y_c0 + wcf + 300
    # the reference cell sits on the top tap row: the rows span it too
    ref_x0 = cmp_box.x1 + 1000
    ref_x1 = ref_x0 + K.chain_x(0, [devs["XMRT"].l] * 8)[2] + 700
    ctx.update(ref_x0=ref_x0)
    for y in (y_ct1, y_ct2):
        _tap_row(c, cap_x1, max(cap_x2, ref_x1), y)
    G.mark(None)
    for ch in caps.values():
        for pad in ch.m1:
            c.box("m1", pad.x1, pad.y2 - 10, pad.x2, y_ct2 + 100)
    # bottom tap row onto the comparator's substrate ring (VSSA)
    for x in (cap_x1 + 400, cap_x2 - 400):
        c.box("m1", x - 150, cmp_box.y2 - 260, x + 150, y_ct1 + 100)
    # CIP gate contact (between two gates of its bar), reached on met2 from the RIP head
    gp = caps["XMCIP"].gx
    x_cipc = (gp[1] + gp[2]) // 2 if n_f >= 3 else (gp[0] + gp[1]) // 2
    G.mark("filter capacitors")
    K.polycon(c, x_cipc, ybar, horiz=True)
    G.mark(None)
    K.stack(c, x_cipc, ybar, "li", "m2", horiz=False)
    # CIN: the comparator's INN pad (top edge) straight up on met3 to the CIN gate bar; where the bar does not
    # reach over the pad (a wide capacitor pair), met2 along the bar to a contact on its first gate
    gin = caps["XMCIN"]
    if gin.gx[0] - gin.gl[0] // 2 + 200 <= x_inn <= gin.gx[-1] + gin.gl[-1] // 2 - 200:
        x_cnc = x_inn
    else:
        x_cnc = gin.gx[0]
        if x_inn - 185 < x_cipc + 130 + T.M2_S:
            raise GeometryError(f"cal layout: the comparator's INN pad (x {x_inn} nm) lies under the CIP "
                                f"contact (x {x_cipc} nm): no room for CIN's met2")
    G.mark("filter capacitors")
    K.polycon(c, x_cnc, ybar, horiz=True)
    G.mark(None)
    if x_cnc == x_inn:
        K.stack(c, x_inn, ybar, "li", "m3", horiz=False)
    else:
        K.stack(c, x_cnc, ybar, "li", "m2", horiz=False)
        c.box("m2", min(x_inn, x_cnc) - 185, ybar - 130, max(x_inn, x_cnc) + 185, ybar + 130)
        K.via2(c, x_inn, ybar)
    c.box("m3", x_inn - 165, cpin["INN"].y1, x_inn + 165, ybar + 165)
    # RIP head (CIP) -> met3 up -> met2 across to the gate contact; met4 across the comparator to its INP track
    xr, yr = rr["XRIP"].hi.cx, rr["XRIP"].hi.cy
    K.stack(c, xr, yr, "m1", "m4", horiz=False)
    c.box("m3", xr - 165, yr - 165, xr + 165, ybar + 165)
    K.via2(c, xr, ybar)
    c.box("m2", xr - 185, ybar - 130, x_cipc + 130, ybar + 130)
    # the comparator's inputs on met4 over its rings to its INP / INN tracks (met3 columns), at heights clear
    # of its own met4, of the Q line and of each other (RIN's riser must not cross RIP's line)
    xr2, yr2 = rr["XRIN"].hi.cx, rr["XRIN"].hi.cy
    m4_cmp = [ci.rect(r) for layer, r in cc.rects if layer == "m4"]
    q = cpin["Q"]
    q_line = R(cmp_box.x1 - 600, q.y1, q.x2, q.y2)
    tr_inn, tr_inp = _track(ci, cc, "INN"), _track(ci, cc, "INP")
    y_inn = _free_y(y_cmp + 2000, tr_inn.y1 + 500, tr_inn.y2 - 500, xr2 - 165, x_inn + 165,
                    m4_cmp + [q_line])
    rin_riser = R(xr2 - 165, min(yr2, y_inn) - 165, xr2 + 165, max(yr2, y_inn) + 165)
    rin_line = R(xr2 - 165, y_inn - 165, x_inn + 165, y_inn + 165)
    y_inp = _free_y(y_cmp - 2500, tr_inp.y1 + 500, tr_inp.y2 - 500, xr - 165, x_inp + 165,
                    m4_cmp + [q_line, rin_riser, rin_line])
    c.box("m4", xr - 165, min(yr, y_inp) - 165, xr + 165, max(yr, y_inp) + 165)
    c.box("m4", xr - 165, y_inp - 165, x_inp + 165, y_inp + 165)
    K.via3(c, x_inp, y_inp, horiz=False)
    # RIN head (CIN) -> met4 across to the comparator's INN track
    K.stack(c, xr2, yr2, "m1", "m4", horiz=False)
    c.add("m4", rin_riser)
    c.add("m4", rin_line)
    K.via3(c, x_inn, y_inn, horiz=False)
    ctx.update(D=D, rr=rr, caps=caps, ci=ci, cpin=cpin, cmp_box=cmp_box, y_ct2=y_ct2, cap_x1=cap_x1,
               cap_x2=cap_x2, y_cmp=y_cmp, y_cip=ybar, x_cip=(xr, x_cipc))
    analog_top(c, devs, ctx)


def analog_top(c: Cell, devs, ctx):
    D = ctx["D"]
    XS = ctx["xs"]
    bus_y = ctx["bus_y"]
    lad = ctx["lad"]
    heads = lad["heads"]
    G = ctx["G"]
    pl = ctx["pl"]
    # ================= ladder current: sink pair (MLSB on TAP0, MLSA on LPD) below the bus
    y_s0 = pl["y_s0"]
    G.mark("ladder sink")
    sk = dchain(c, D, XS + 600, y_s0, "nfet", ["TAP0", "VSSA", "LPD"], ["VB", "VB"], ["XMLSB", "XMLSA"],
                ext_top=640)
    y_sb = pl["y_sb"]
    if sk.cx != [XS + x for x in pl["sink_cx"]]:
        raise GeometryError("cal layout: the ladder sink is not where the floorplan put it")
    gate_bar(c, sk, y_sb, [sk.cx[1]])
    G.mark(None)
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
    y_p0 = pl["y_p0"]
    G.mark("ladder mirror")
    mp = dchain(c, D, XS + 600, y_p0, "pfet", ["LPD", "VDDA", "TAP15"], ["LPD", "LPD"], ["XMLP1", "XMLP2"],
                ext_top=640)
    y_pb = y_p0 + mp.w + 475
    gate_bar(c, mp, y_pb, [mp.cx[1]])
    G.mark(None)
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
    G.mark("ladder mirror")
    nw = R(mp.diff.x1 - 180, mp.diff.y1 - 180, mp.diff.x2 + 180 + 900, mp.diff.y2 + 180)
    c.add("nwell", nw)
    ntp = R(mp.diff.x2 + 400, mp.diff.y1, mp.diff.x2 + 690, mp.diff.y2)
    K.tap_bar(c, ntp, "n")
    G.mark(None)
    ctx.update(mp=mp, sk=sk, ntap_mp=ntp, x_sp=x_sp, mirror_top=max(y_pb + 165, nw.y2))
    analog_sense(c, devs, ctx)


def analog_sense(c: Cell, devs, ctx):
    """Swap crossbar (transmission gates), its and the enable's inverters, the reference cell's gate switch,
    the reference cell itself, and the analog supplies and ports."""
    D = ctx["D"]
    G = ctx["G"]
    XA = ctx["xa"]
    # met3 risers of the crossbar's nets (x; they move with the sense resistors, whose straps SA/SB reach)
    xr = {"SA": XA + 7000, "SENSE": XA + 7700, "REF": XA + 8400, "SB": XA + 11100, "SWAP": XA + 12300,
          "SWAPB": XA + 13000, "VDDA": XA + 14300}
    rr = ctx["rr"]
    for net, (a, b) in (("SA", ("XRIP", "XRA")), ("SB", ("XRB", "XRIN"))):
        if not rr[a].lo.x1 + 200 <= xr[net] <= rr[b].lo.x2 - 200:
            raise GeometryError(f"cal layout: the {net} riser misses its resistor strap")
    if xr["VDDA"] + 165 + T.M3_S > ctx["cmp_box"].x1:
        raise GeometryError("cal layout: the VDDA riser runs into the comparator")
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
    # the NMOS strip's lowest rail 1 um above the ladder mirror
    probe = mos_strip(Cell("_probe"), 0, 0, **tgn, rail_gap=300)
    G.mark("crossbar and logic")
    sn = mos_strip(c, XA + 6500, ctx["mirror_top"] + 1000 - probe.bbox.y1, **tgn, rail_gap=300)
    y_p = sn.bbox.y2 + 200 + 1485
    sp = mos_strip(c, XA + 6000, y_p, **tgp, rail_gap=300)
    G.mark(None)
    # rails out to their risers; SA / SB risers run down to the sense resistors
    for st in (sn, sp):
        for net, rail in st.rails.items():
            x = xr[net]
            c.box("m2", min(rail.x1, x - 185), rail.y1, max(rail.x2, x + 185), rail.y2)
            K.via2(c, x, rail.cy)
    ys = {net: [r.cy for st in (sn, sp) for n2, r in st.rails.items() if n2 == net] for net in nn}
    y_lo = rr["XRA"].lo.cy
    for net, ybot in (("SA", y_lo), ("SB", y_lo)):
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
    G.mark("crossbar and logic")
    nwp = R(sp.diff.x1 - 180 - 1000, sp.diff.y1 - 180, sp.diff.x2 + 180, sp.diff.y2 + 180)
    c.add("nwell", nwp)
    ntp = R(sp.diff.x1 - 900, sp.diff.y1, sp.diff.x1 - 610, sp.diff.y2)
    K.tap_bar(c, ntp, "n")
    G.mark(None)
    ctx.update(xr=xr, sn=sn, sp=sp, yg=yg, ys=ys, nwp=nwp, ntp_tg=ntp)
    analog_logic(c, devs, ctx)


def analog_logic(c: Cell, devs, ctx):
    """SWAP and CALEN inverters (one pair of chains with shared gates), the reference cell's gate switch (GR:
    MPGR/MPDR on CALENB, MNGR on CALEN), the reference cell, supplies and ports."""
    D = ctx["D"]
    XS = ctx["xs"]
    xr = ctx["xr"]
    ports = ctx["ports"]
    ctx["G"].mark("crossbar and logic")
    i_logic = len(c.rects)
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
    ctx["G"].mark(None)
    ctx.update(p1=p1, n1=n1, p3=p3, n2=n2, n3=n3, y_ln=y_ln, nwl=nwl,
               logic_top=max(r.y2 for _, r in c.rects[i_logic:]))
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
    x0 = ctx["ref_x0"]
    y_ba = ctx["y_ct2"] + 825                       # chain A gate bar (VB), above the filter's top tap row
    ctx["G"].mark("reference cell")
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
    # GR and REF run left on met2 over the logic (its top plus met1.2/met2.2 room), REF 700 above GR
    y_grl = max(y_gr, ctx["logic_top"] + 160 + T.M1_S + 100)
    y_ref = y_grl + 700
    ctx.update(y_ref_line=y_ref)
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
    c.box("m1", n2.m1[0].x1, n2.m1[0].y2 - 10, n2.m1[0].x2, y_grl + 160)
    K.via1(c, n2.cx[0], y_grl, horiz=False)
    c.box("m2", n2.cx[0] - 130, y_grl - 130, x_gr + 130, y_grl + 130)
    K.mcon(c, x_gr, y_gr, horiz=True)
    if y_grl > y_gr:
        c.box("m1", x_gr - 145, y_gr - 145, x_gr + 145, y_grl + 160)
    K.via1(c, x_gr, y_grl, horiz=True)
    # VB: from the sink's VB riser up and across on met4 to the tail chains' gate contacts
    sk = ctx["sk"]
    ctx["G"].mark(None)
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
    y_ta = max(ctx["ytop"], ctx["logic_top"] + 600, ctx["y_ref_line"] + 130 + 600)   # the column's top tap row
    y_hi = y_ta + 290
    c.box("m1", x_sp - 115, rows[0].y1, x_sp + 115, y_hi)
    for r in rows:
        c.box("m1", r.x2 - 10, r.y1, x_sp + 115, r.y2)
    ctx["G"].mark("top tap row")
    top = _tap_row(c, XS + 600, min(XS + 15000, ctx["cmp_box"].x1 - 500), y_ta)
    ctx["G"].mark(None)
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
    # from RB's upper head (VDDA) on met2 over RIN's head, as far as the head allows from RIN's own stack
    hb = rr["XRB"].hi
    y_rin = rr["XRIN"].hi.cy
    yv0 = max((hb.y1 + 200, hb.cy, hb.y2 - 200), key=lambda y: abs(y - y_rin))
    K.via1(c, hb.cx, yv0, horiz=True)
    c.box("m2", hb.cx, yv0 - 130, xv + 185, yv0 + 130)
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
    y_cip = ctx["y_cip"]
    if min(abs(y - y_cip) for y in branches) < 700:
        raise GeometryError("cal layout: the CIP line (met2) would cross a VDDA branch at the VDDA riser")
    if abs(yv0 - y_rin) < 700:
        raise GeometryError("cal layout: VDDA (met2) from RB's head would meet RIN's stack")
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
    y_tap = Y_PTAP + 145                                             # the tap row under the tree (its centre)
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
