"""The current-source array: every tail device of the RF-DAC (15 MSB cells x 16, the binary LSB cells 1+2+4+8)
and the bias's two reference mirrors (M3, MX: n_ref units each), in a common-centroid arrangement inside a
ring of dummies.

Arrangement (sizing table `tail_array`): `rows` data rows of `2 * pairs` finger columns. A slot is one
unit device (the sizing table's tail W/L). Devices sit in D-S-D pairs (two fingers sharing a VSSA source,
each with its own drain), pairs separated by a diffusion break, so any finger can belong to any cell.
- MSB cell k has two fingers in every row, at the mirrored columns 1+k and 2P-2-k: every row is symmetric
  about the array's centre line and every row holds the cell, so each MSB cell's centroid is the array
  centre in x and y (first-order gradients cancel). The 16th finger of cell k in row `trim_row` is its trim
  unit (gate VT_k); the other 15 are the cell's data tail (gate VB).
- The four remaining columns (0, P-1, P, 2P-1: the centre pair and the two ends) hold the binary LSB cells
  (centre columns) and the bias references M3 and MX (end columns), each in rows chosen symmetric about the
  centre row, so their centroids sit on the centre line too.
- A ring of dummies (a dummy row above and below, a dummy pair at each end of every row): gate, drain and
  source on VSSA. The dummies are also in the schematic (rfdac_core's XDUM, m = n_dummy), so LVS compares
  like with like.
Routing: drains rise through via stacks to vertical met3 tracks over their column (T nets leave the array
at the bottom, towards the switch row; VT nets at the top, towards the calibration block); sources run down
in met1 to a shared VSSA met2 rail with a p-tap under it between each pair of rows (rows are mirrored so that
two rows share one rail); VB gates are contacted at the top of each row by one li bar that ends in VB spines
at both array edges.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from . import route as RT
from . import tech as T
from .devices import tap_row
from .geom import Cell, GeomError, R, Rect

# geometry (nm); derived from the rules and the device L, W
PAIR_GAP = 450            # diffusion break between pairs: also sets the met3 track grid (700 nm)
BAND_H = 600              # shared VSSA met2 rail between two rows
DIFF_Y0 = 1200            # diffusion bottom above the band (room for bottom gate pads and their via stacks)
TRACK_OFF = [125, 825, 1525, 2405, 3285, 3985, 4685]   # met3 track x offsets inside a pair (pair width 4810)


def plan(z: dict) -> dict:
    """Which net each finger slot carries: {(row, col): (drain net, gate net)}, plus the slot counts.

    Rows and columns are those of the data rows (dummy ring excluded). Net names: T<i> for cell i (0..3 the
    LSB cells of weight 1, 2, 4, 8; 4..18 the MSB cells), N3 and PX (bias references), VB (common tail gate),
    VT<k> (trim gate of MSB cell k), VSSA (dummy)."""
    ta = z["tail_array"]
    rows, P = ta["rows"], ta["pairs"]
    cols = 2 * P
    n_msb = z["architecture"]["msb_cells"]
    lsb = z["architecture"]["lsb_weights"]
    n_ref = z["bias"]["n_ref_units"]
    if n_msb + 1 != P - 1 or rows != z["architecture"]["msb_weight"] // 2:
        raise GeomError("tail_array: rows/pairs do not fit 2 fingers per MSB cell and row")
    slots: dict[tuple[int, int], tuple[str, str]] = {}
    trim_row = ta["trim_row"]
    for k in range(n_msb):
        for r in range(rows):
            for c in (1 + k, cols - 2 - k):
                gate = f"VT{k}" if (r == trim_row and c == 1 + k) else "VB"
                slots[(r, c)] = (f"T{4 + k}", gate)
    # symmetric row sets: a set and its mirror about the centre row
    half = rows // 2
    sym = lambda rs: sorted({x for r in rs for x in (r, rows - 1 - r)})  # noqa: E731
    if lsb != [1, 2, 4, 8] or rows != 8:
        raise GeomError("tail_array: the LSB placement is written for weights 1, 2, 4, 8 over 8 rows")
    cl, cr = P - 1, P                     # the centre columns
    for r in sym([0, 1]):                 # weight 8: rows 0, 1, 6, 7, both centre columns
        slots[(r, cl)] = slots[(r, cr)] = ("T3", "VB")
    for r in sym([2]):                    # weight 4: rows 2, 5
        slots[(r, cl)] = slots[(r, cr)] = ("T2", "VB")
    # weight 2: point-symmetric pair about the centre; weight 1 beside it; its mirror slot is a dummy
    slots[(half - 1, cl)] = ("T1", "VB")
    slots[(half, cr)] = ("T1", "VB")
    slots[(half - 1, cr)] = ("T0", "VB")
    slots[(half, cl)] = ("VSSA", "VSSA")
    ends = [0, cols - 1]
    # bias references in the end columns: M3 (drain N3) in rows sym(0, 3, ...), MX (drain PX) in the others
    m3_rows = sym([r for r in range(half) if r % 2 == 0][: (n_ref + 3) // 4])
    for r in range(rows):
        for c in ends:
            slots[(r, c)] = ("N3" if r in m3_rows else "PX", "VB")
    counts = {}
    for (d, g) in slots.values():
        counts[d] = counts.get(d, 0) + 1
    if counts.get("N3") != n_ref or counts.get("PX") != n_ref:
        raise GeomError(f"tail_array: bias references placed {counts.get('N3')}/{counts.get('PX')}, need {n_ref}")
    for b, w in enumerate(lsb):
        if counts.get(f"T{b}") != w:
            raise GeomError(f"tail_array: LSB cell {b} placed {counts.get(f'T{b}')} units, needs {w}")
    n_data_dummy = counts.get("VSSA", 0)
    n_dummy = n_data_dummy + 2 * (cols + 4) + rows * 4     # + dummy rows (with end pairs) + end pairs
    return {"slots": slots, "rows": rows, "cols": cols, "pairs": P, "n_dummy": n_dummy, "trim_row": trim_row}


@dataclass
class TailArray:
    cell: Cell
    bottom: dict[str, list[Rect]] = field(default_factory=dict)   # net -> met3 tracks leaving at the bottom
    top: dict[str, list[Rect]] = field(default_factory=dict)      # net -> met3 tracks leaving at the top
    vb: list[Rect] = field(default_factory=list)                  # VB spines (met3, both edges)
    vssa: list[Rect] = field(default_factory=list)                # VSSA spines (met3, both edges)
    n_dummy: int = 0


def build(z: dict, name: str = "rfdac_tails") -> TailArray:
    pl = plan(z)
    if pl["n_dummy"] != z["tail_array"]["n_dummy"]:
        raise GeomError(f"tail array draws {pl['n_dummy']} dummies, the sizing table says {z['tail_array']['n_dummy']}")
    L = round(z["unit"]["tail"]["L"] * 1000)
    W = round(z["unit"]["tail"]["W"] * 1000)
    P = L + T.LICON + 2 * T.LICON_GATE_S
    pair_w = 2 * P + T.LICON + 2 * T.DIFF_ENC_LICON      # D-S-D: three contact columns, two gates
    if TRACK_OFF[-1] != pair_w - T.DIFF_ENC_LICON - T.LICON // 2 or TRACK_OFF[3] != P + T.DIFF_ENC_LICON + T.LICON // 2:
        raise GeomError("tail array: the met3 track grid does not fit this device length")
    PP = pair_w + PAIR_GAP
    rows, cols, npair = pl["rows"], pl["cols"], pl["pairs"]
    c = Cell(name)
    ta = TailArray(c, n_dummy=pl["n_dummy"])
    row_h = DIFF_Y0 + W + T.PC_DIFF_S + T.LICON + T.POLY_ENC_LICON_1 + T.POLY_S // 2
    n_rows = rows + 2                                   # + dummy rows
    n_pairs = npair + 2                                 # + dummy pairs
    x0 = 0
    tracks: dict[tuple[int, int], str] = {}             # (pair, track index) -> net

    def slot(row_i: int, col_i: int) -> tuple[str, str]:
        """Physical row/col (ring included) -> (drain, gate)."""
        r, cc = row_i - 1, col_i - 2
        if 0 <= r < rows and 0 <= cc < cols:
            return pl["slots"][(r, cc)]
        return ("VSSA", "VSSA")

    # which met3 track each net uses in each pair: trim gates first (track 2 under the left finger's gate,
    # track 4 under the right one's), then the drains (left finger from the left, right from the right)
    for pj in range(n_pairs):
        for side, tix in ((0, 2), (1, 4)):
            for row_i in range(n_rows):
                d, g = slot(row_i, 2 * pj + side)
                if g.startswith("VT"):
                    tracks[(pj, tix)] = g
        for side in (0, 1):
            nets = []
            for row_i in range(n_rows):
                d, g = slot(row_i, 2 * pj + side)
                if d != "VSSA" and d not in nets:
                    nets.append(d)
            cand = [0, 1, 2, 3] if side == 0 else [6, 5, 4, 3]
            for net in nets:
                if any(v == net for (p2, _), v in tracks.items() if p2 == pj):
                    continue
                free = [t for t in cand if (pj, t) not in tracks]
                if not free:
                    raise GeomError(f"tail array: no free track for {net} in pair {pj}")
                tracks[(pj, free[0])] = net
    track_x = {k: x0 + k[0] * PP + TRACK_OFF[k[1]] for k in tracks}
    net_track = {}
    for k, net in tracks.items():
        net_track.setdefault((k[0], net), k[1])
    track_y: dict[tuple[int, int], list[int]] = {k: [] for k in tracks}

    y_cursor = 0
    total_w = n_pairs * PP - PAIR_GAP
    li_bar_ys = []
    band_rails = []
    for row_i in range(n_rows):
        flip = row_i % 2 == 1
        base = y_cursor
        # local y -> array y (flipped rows mirror about their own height)
        Y = (lambda y, b=base: b + y) if not flip else (lambda y, b=base: b + row_h - y)

        def box(layer, xa, ya, xb, yb, Y=Y):
            return c.add(layer, R(xa, Y(ya), xb, Y(yb)))
        dy0, dy1 = DIFF_Y0, DIFF_Y0 + W
        pc_top = (dy1 + T.PC_DIFF_S, dy1 + T.PC_DIFF_S + T.LICON)
        pc_bot = (dy0 - T.PC_DIFF_S - T.LICON, dy0 - T.PC_DIFF_S)
        pad_top = (dy1 + T.PC_DIFF_S - T.POLY_ENC_LICON_1, dy1 + T.PC_DIFF_S + T.LICON + T.POLY_ENC_LICON_1)
        pad_bot = (pc_bot[0] - T.POLY_ENC_LICON_1, pc_bot[1] + T.POLY_ENC_LICON_1)
        # VSSA band (rail + tap) at local y 0..BAND_H, drawn once per shared band
        # shared VSSA band: met2 rail, p-tap under it, one met1 strap over the tap (no notches at via pads)
        rail = box("m2", -2600, 0, total_w + 2600, BAND_H)
        band_rails.append(rail)
        t = tap_row(c, 0, total_w, Y(155) if not flip else Y(BAND_H - 155), "p")
        box("m1", 0, 150, total_w, BAND_H - 150)
        for xs in range(600, total_w - 600, 8000):
            RT.stack(c, xs, t.cy, "m1", "m2")
        # top li bar (VB) across the row, with VB landings beyond both ends
        li = box("li", -1500, pc_top[0], total_w + 1500, pc_top[1])
        li_bar_ys.append(li)
        for pj in range(n_pairs):
            px = x0 + pj * PP
            box("ndiff", px, dy0, px + pair_w, dy1)
            ccol = [px + T.DIFF_ENC_LICON + k * P for k in range(3)]
            for k in range(3):
                box("ndc", ccol[k], dy0 + T.DIFF_ENC_LICON_1, ccol[k] + T.LICON, dy1 - T.DIFF_ENC_LICON_1)
                box("li", ccol[k], dy0 + T.DIFF_ENC_LICON_1 - T.LI_ENC_LICON_1, ccol[k] + T.LICON,
                    dy1 - T.DIFF_ENC_LICON_1 + T.LI_ENC_LICON_1)
                box("viali", ccol[k], dy0 + T.DIFF_ENC_LICON_1, ccol[k] + T.LICON, dy1 - T.DIFF_ENC_LICON_1)
            # source stripe (middle) down to the band rail
            sx = ccol[1]
            box("m1", sx - T.M1_ENC_MCON, BAND_H // 2, sx + T.LICON + T.M1_ENC_MCON, dy1)
            RT.stack(c, sx + T.LICON // 2, Y(BAND_H // 2), "m1", "m2")
            for side in (0, 1):
                col_i = 2 * pj + side
                d, g = slot(row_i, col_i)
                gx = ccol[side] + T.LICON + T.LICON_GATE_S
                gcx = gx + L // 2
                dx = ccol[0] if side == 0 else ccol[2]
                # gate poly and pad
                if g == "VB":
                    box("poly", gx, dy0 - T.POLY_EXT, gx + L, pad_top[1])
                    box("pc", gcx - T.LICON // 2, pc_top[0], gcx + T.LICON // 2 + T.LICON % 2, pc_top[1])
                else:
                    box("poly", gx, pad_bot[0], gx + L, dy1 + T.POLY_EXT)
                    box("pc", gcx - 85, pc_bot[0], gcx + 85, pc_bot[1])
                    box("li", gcx - 85, pc_bot[0] - 80, gcx + 85, pc_bot[1] + 80)
                    box("viali", gcx - 85, pc_bot[0], gcx + 85, pc_bot[1])
                    pcy = (pc_bot[0] + pc_bot[1]) // 2
                    if g == "VSSA":       # dummy gate: met1 down to the band rail
                        box("m1", gcx - 145, BAND_H // 2, gcx + 145, pcy + 145)
                        RT.stack(c, gcx, Y(BAND_H // 2), "m1", "m2")
                    else:                 # trim gate: up to its met3 track
                        pads = RT.stack(c, gcx, Y(pcy), "li", "m2")
                        tix = net_track[(pj, g)]
                        tx = track_x[(pj, tix)]
                        RT.hwire(c, "m2", gcx, tx, Y(pcy), 260)
                        RT.stack(c, tx, Y(pcy), "m2", "m3", tight=True)
                        track_y[(pj, tix)].append(Y(pcy))
                # drain stripe
                if d == "VSSA":
                    box("m1", dx - T.M1_ENC_MCON, BAND_H // 2, dx + T.LICON + T.M1_ENC_MCON, dy1)
                    RT.stack(c, dx + T.LICON // 2, Y(BAND_H // 2), "m1", "m2")
                else:
                    box("m1", dx - T.M1_ENC_MCON, dy0, dx + T.LICON + T.M1_ENC_MCON, dy1)
                    tix = net_track[(pj, d)]
                    tx = track_x[(pj, tix)]
                    # stagger the jog height per track so that jogs in one row never overlap
                    vy = (dy0 + dy1) // 2 + (tix - 3) * 450
                    dcx = dx + T.LICON // 2
                    RT.stack(c, dcx, Y(vy), "m1", "m2")
                    if tx != dcx:
                        RT.hwire(c, "m2", dcx, tx, Y(vy), 260)
                    RT.stack(c, tx, Y(vy), "m2", "m3", tight=True)
                    track_y[(pj, tix)].append(Y(vy))
        y_cursor += row_h if not flip else row_h - BAND_H
    top_y = y_cursor + (BAND_H if n_rows % 2 == 0 else 0)
    # VB landings at the ends of every li bar, and the edge spines
    sp = RT.Spines(c)
    sp.assign("VB_L", -1200)
    sp.assign("VB_R", total_w + 1200)
    sp.assign("VSSA_L", -2200)
    sp.assign("VSSA_R", total_w + 2200)
    for side, xv in (("L", -1200), ("R", total_w + 1200)):
        terms = []
        for li in li_bar_ys:
            lx = -1300 if side == "L" else total_w + 1300 - T.LICON
            c.add("viali", R(lx, li.y1, lx + T.LICON, li.y2))
            m = c.add("m1", R(lx - 65, li.y1 - 65, lx + T.LICON + 65, li.y2 + 65))
            terms.append(("m1", m))
        ta.vb.append(sp.connect(f"VB_{side}", terms, y_lo=0, y_hi=top_y))
        ta.vssa.append(sp.connect(f"VSSA_{side}", [("m2", r) for r in band_rails], y_lo=0, y_hi=top_y))
    # tracks: T nets run to the array bottom, VT nets to the top; each named by a port label at its end
    # (the extracted netlist then names the array's nets as the plan does: benches sum each cell's fingers)
    for (pj, tix), net in tracks.items():
        ys = track_y[(pj, tix)]
        if not ys:
            continue
        x = track_x[(pj, tix)]
        if net.startswith("VT"):
            r = RT.vwire(c, "m3", min(ys) - 245, top_y, x, RT.SPINE_W)
            ta.top.setdefault(net, []).append(r)
            c.label("m3", R(r.x1, r.y2 - 400, r.x2, r.y2), net, port=True)
        else:
            r = RT.vwire(c, "m3", 0, max(ys) + 245, x, RT.SPINE_W)
            ta.bottom.setdefault(net, []).append(r)
            c.label("m3", R(r.x1, r.y1, r.x2, r.y1 + 400), net, port=True)
    for r, net in ((ta.vb[0], "VB"), (ta.vssa[0], "VSSA")):
        c.label("m3", R(r.x1, r.y2 - 400, r.x2, r.y2), net, port=True)
    return ta
