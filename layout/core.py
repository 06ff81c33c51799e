"""rfdac_core: the RF-DAC's analog core (VDDA/VSSA), laid out whole.

Floorplan (y up):
    decoupling (VB, VCASC MOS caps)                    VT0..VT14 leave at the top edge
    current-source array (common centroid, dummy ring)  bias periphery to its left
    T channel: one met4 track per tail net (array tracks come down, switch-column spines come up)
    bus band: VSSA, VDDA, VCASC, SENSE, LO input (LOP/LON, each between grounded met4 lines), OUTN, OUTP
    switch row: the LSB block, then the 15 MSB columns (gate switches, LO driver, quads, sign pair)
The digital block (rfdac_digital) sits below the switch row in `rfdac`; every digital input of the core
(SEL*, CAL*, LOEN*) is a port at the bottom edge of its column. LOP/LON enter at the left edge, OUTP/OUTN
leave at the right edge.
"""
from __future__ import annotations

from slate import sizing

from . import cells
from . import route as RT
from . import tails
from .geom import Cell, GeomError, R, Rect, snap

TOP = "rfdac_core"
AREA_ROW = None           # the area row is the whole RF-DAC's (layout/top.py)
N_LSB, N_MSB = 4, 15
COL_GAP = 1700            # n-wells reach 200 nm past a column: 1.3 um between neighbours' wells (nwell.2a)
BUS_W = {"VSSA": 2000, "VDDA": 2000, "VCASC": 600, "SENSE": 600, "LOSH": 400, "LO": 400, "OUT": 3000}
BUS_S = 400
TRACK_P = 750             # channel track pitch (met4, 400 wide)
X_CLEAR = 700             # met3 verticals closer than this in x must not overlap in y
EDGE_L = 32000            # room left of the switch row (bias periphery, vertical power/VCASC runs)
EDGE_R = 6000
VDDA_DECAP_PER_COLUMN = 5  # VDDA decoupling fingers on top of each MSB column (level with the taller LSB block)

# ports in the order of the schematic's .subckt line (xschem/generate.py CORE_PORTS)
PORTS = (["LOP", "LON"] + [f"{p}{i}" for p in ("SELP", "SELPB", "SELN", "SELNB") for i in range(N_LSB + N_MSB)]
         + [f"LOEN{i}" for i in range(N_MSB + 1)] + [f"CAL{k}" for k in range(N_MSB)]
         + [f"CALB{k}" for k in range(N_MSB)]
         + ["VDDA", "VSSA", "IREF", "OUTP", "OUTN", "VCASC", "SENSE"] + [f"VT{k}" for k in range(N_MSB)])


def _bus_stack() -> list[tuple[str, int]]:
    """(net, width) bottom-up for the bus band. 'VSSA#k' are grounded shields of the LO lines."""
    return [("VSSA", BUS_W["VSSA"]), ("VDDA", BUS_W["VDDA"]), ("VCASC", BUS_W["VCASC"]),
            ("SENSE", BUS_W["SENSE"]), ("VSSA#0", BUS_W["LOSH"]), ("LOP", BUS_W["LO"]), ("VSSA#1", BUS_W["LOSH"]),
            ("LON", BUS_W["LO"]), ("VSSA#2", BUS_W["LOSH"]), ("OUTN", BUS_W["OUT"]), ("OUTP", BUS_W["OUT"])]


def _order_tracks(nets: list[str], down: dict[str, list[int]], up: dict[str, list[int]]) -> list[str]:
    """Channel tracks bottom-up. A net's array-side verticals come down to its track, its column-side
    verticals come up to it: where net i's down-vertical and net j's up-vertical share an x, i's track
    must lie above j's. Topological order of that constraint graph (error on a cycle)."""
    above: dict[str, set[str]] = {n: set() for n in nets}      # n -> nets that must be below n
    for i in nets:
        for j in nets:
            if i != j and any(abs(a - b) < X_CLEAR for a in down.get(i, []) for b in up.get(j, [])):
                above[i].add(j)
    order, done = [], set()
    while len(order) < len(nets):
        ready = [n for n in nets if n not in done and above[n] <= done]
        if not ready:
            raise GeomError(f"T channel: cyclic vertical constraints among {sorted(set(nets) - done)}")
        n = ready[0]
        order.append(n)
        done.add(n)
    return order


def build() -> Cell:
    z = sizing.load()
    c = Cell(TOP)
    # ---- switch row --------------------------------------------------------------------------------
    lsb_c, lsb_col, lsb_sp = cells.lsb_block(z, "sw_lsb")
    msb_c, msb_col, msb_sp = cells.msb_column(z, "sw_msb", n_vdda_decap=VDDA_DECAP_PER_COLUMN)
    _label_column(lsb_c, lsb_sp, lsb_col)
    _label_column(msb_c, msb_sp, msb_col)
    cols = [("lsb", c.place(lsb_c, "lsb", -lsb_c.bbox().x1, -lsb_col.y1), lsb_sp, None)]
    x = cols[0][1].bbox().x2 + COL_GAP
    for k in range(N_MSB):
        inst = c.place(msb_c, f"msb{k}", x - msb_c.bbox().x1, -msb_col.y1)
        cols.append(("msb", inst, msb_sp, k))
        x = inst.bbox().x2 + COL_GAP
    row_w = x - COL_GAP
    row_top = max(i.bbox().y2 for _, i, _, _ in cols)
    # ---- bus band --------------------------------------------------------------------------------------
    y = row_top + 1500
    bus: dict[str, Rect] = {}
    bx1, bx2 = -EDGE_L, row_w + EDGE_R
    for net, w in _bus_stack():
        bus[net] = c.add("m4", R(bx1, y, bx2, y + w))
        y += w + BUS_S
    band_top = y
    lo_top = bus["VSSA#2"].y2
    for kind, inst, sp, k in cols:
        spines = {sid: inst.rect(r) for sid, r in sp.items()}
        for net in ("OUTP", "OUTN", "VCASC", "SENSE", "LOP", "LON", "VDDA", "VSSA"):
            if net not in spines:
                continue
            r = spines[net]
            RT.vwire(c, "m3", r.y2 - 10, bus[net].cy + 245, r.cx, RT.SPINE_W)
            RT.stack(c, r.cx, bus[net].cy, "m3", "m4", tight=True)
        # the LO lines' shield spines go on up beside them, to the grounded lines around the LO buses
        for sid in ("VSSA#0", "VSSA#1", "VSSA#2"):
            r = spines[sid]
            RT.vwire(c, "m3", r.y2 - 10, lo_top, r.cx, RT.SPINE_W)
            for b in ("VSSA#0", "VSSA#1", "VSSA#2"):
                if abs(bus[b].cy - lo_top) < 10 ** 6 and bus[b].y1 >= r.y2:
                    RT.stack(c, r.cx, bus[b].cy, "m3", "m4", tight=True)
    # ---- current-source array, bias periphery, channel ----------------------------------------------
    ta = tails.build(z)
    n_tracks_est = N_LSB + N_MSB + 2
    ch_y0 = band_top + 1000
    ch_top = ch_y0 + n_tracks_est * TRACK_P + 1000
    arr_bb = ta.cell.bbox()
    ax = snap((row_w - arr_bb.w) / 2) - arr_bb.x1
    arr = c.place(ta.cell, "tails", ax, ch_top - arr_bb.y1)
    down: dict[str, list[Rect]] = {n: [arr.rect(r) for r in rs] for n, rs in ta.bottom.items()}
    up: dict[str, list[Rect]] = {}
    for kind, inst, sp, k in cols:
        if kind == "lsb":
            for i in range(N_LSB):
                up.setdefault(f"T{i}", []).append(inst.rect(sp[f"T{i}"]))
        else:
            up.setdefault(f"T{N_LSB + k}", []).append(inst.rect(sp["T"]))
    bias_c, bias_col, bias_sp = cells.bias_periph(z, "bias_periph")
    _label_column(bias_c, bias_sp, bias_col)
    bb = bias_c.bbox()
    bias = c.place(bias_c, "bias", -EDGE_L + 4000 - bb.x1, ch_top + 3000 - bb.y1)
    for n in ("N3", "PX"):
        down.setdefault(n, []).append(bias.rect(bias_sp[n]))
    nets = sorted(down, key=lambda n: (len(n), n))
    order = _order_tracks(nets, {n: [r.cx for r in rs] for n, rs in down.items()},
                          {n: [r.cx for r in rs] for n, rs in up.items()})
    if len(order) > n_tracks_est:
        raise GeomError("T channel: more tracks than planned")
    for t, net in enumerate(order):
        ty = ch_y0 + 500 + t * TRACK_P
        xs = [r.cx for r in down[net]] + [r.cx for r in up.get(net, [])]
        trk = RT.hwire(c, "m4", min(xs) - 200, max(xs) + 200, ty, 400)
        c.label("m4", trk, net)               # names the net in the flat extraction (benches probe T<i>)
        for r in down[net]:
            RT.vwire(c, "m3", ty - 200, r.y1 + 10, r.cx, RT.SPINE_W)
            RT.stack(c, r.cx, ty, "m3", "m4", tight=True)
        for r in up.get(net, []):
            RT.vwire(c, "m3", r.y2 - 10, ty + 200, r.cx, RT.SPINE_W)
            RT.stack(c, r.cx, ty, "m3", "m4", tight=True)
    # ---- decoupling: beside the array (left and right of it) and above it ------------------------------
    arr_bb = arr.bbox()
    pitch = round((z["bias_decap"]["vb"]["L"] + 0.28) * 1000)          # finger pitch of an L = 2 um strip
    n_left = (arr_bb.x1 - 3000 - (bias.bbox().x2 + 2000)) // pitch - 2
    n_right = (row_w + EDGE_R - 1000 - (arr_bb.x2 + 3000)) // pitch - 2
    top_x1 = bias.bbox().x2 + 2000 + 4 * RT.SPINE_PITCH      # see the top decoupling's placement below
    n_top = (row_w + EDGE_R - top_x1) // pitch - 2
    # and the last VDDA fingers in the free corner left of the switch row, under the bus band (its VDDA and
    # VSSA spines rise straight to their buses); as few top strips as let everything fit that way
    b_x1, b_x2 = -EDGE_L + 3300, -COL_GAP
    n_bl = (b_x2 - b_x1 - 1500) // pitch - 1
    n_bl_strips = max(0, (row_top - 2000) // 25000)
    for k in range(1, 9):
        try:
            plan = cells.decap_plan(z, [n_left, n_left, n_right, n_right] + [n_top] * k + [n_bl] * n_bl_strips,
                                    placed={"VDDA": N_MSB * VDDA_DECAP_PER_COLUMN})
        except ValueError:
            continue
        if all(g == "VDDA" for segs in plan[4 + k:] for g, _ in segs):
            break
    else:
        raise GeomError("decoupling: no plan fits")
    groups = {"L": plan[0:2], "R": plan[2:4], "T": plan[4:4 + k], "B": plan[4 + k:]}
    dec = {}
    straps_y = None
    for side, strips in groups.items():
        if not strips:
            continue
        dcell, dcol, dsp = cells.decaps(z, f"decaps_{side.lower()}", strips, leave="bottom" if side == "T" else "top")
        _label_column(dcell, dsp, dcol)
        db = dcell.bbox()
        if side == "B":
            inst = c.place(dcell, "decb", b_x1 - db.x1, -db.y1)
            if inst.bbox().x2 > b_x2 or inst.bbox().y2 > row_top:
                raise GeomError(f"decoupling below the bus band does not fit: {inst.bbox()}")
            for net in ("VDDA", "VSSA"):
                r = inst.rect(dsp[net])
                RT.vwire(c, "m3", r.y2 - 10, bus[net].cy + 245, r.cx, RT.SPINE_W)
                RT.stack(c, r.cx, bus[net].cy, "m3", "m4", tight=True)
            continue
        if side == "L":
            inst = c.place(dcell, "decl", bias.bbox().x2 + 2000 - db.x1, arr_bb.y1 - db.y1)
        elif side == "R":
            inst = c.place(dcell, "decr", arr_bb.x2 + 3000 - db.x1, arr_bb.y1 - db.y1)
        else:
            top_of_side = max([arr_bb.y2] + [d[0].bbox().y2 for d in dec.values()])
            straps_y = top_of_side + 1500
            # its spines come down to the straps: keep them off the tracks of the spines that rise to the
            # straps from the left decoupling below (4 tracks to the right of those)
            inst = c.place(dcell, "dect", top_x1 - db.x1, straps_y + 6000 - db.y1)
        dec[side] = (inst, dsp)
    if straps_y is None:
        straps_y = max([arr_bb.y2] + [d[0].bbox().y2 for d in dec.values()]) + 1500
    # straps (met4) between the array and the top decoupling: IREF, VSSA, VCASC
    straps = {"IREF": straps_y, "VSSA": straps_y + 1200, "VCASC": straps_y + 2400, "VDDA": straps_y + 3600}
    ends = {"IREF": [bias.rect(bias_sp["IREF"])] + [arr.rect(r) for r in ta.vb],
            "VSSA": [arr.rect(r) for r in ta.vssa],
            "VCASC": [bias.rect(bias_sp["VCASC"])], "VDDA": []}
    for side, (inst, dsp) in dec.items():
        for net in ("IREF", "VCASC", "VSSA", "VDDA"):
            if net in dsp:
                ends[net].append(inst.rect(dsp[net]))
    for net, sy in straps.items():
        if not ends[net]:
            continue
        xs = [r.cx for r in ends[net]]
        RT.hwire(c, "m4", min(xs) - 245, max(xs) + 245, sy, 600)
        for r in ends[net]:
            if r.y2 <= sy:                     # a spine that ends below the strap
                RT.vwire(c, "m3", r.y2 - 10, sy + 245, r.cx, RT.SPINE_W)
            else:                              # the top decoupling's spines end above it
                RT.vwire(c, "m3", sy - 245, r.y1 + 10, r.cx, RT.SPINE_W)
            RT.stack(c, r.cx, sy, "m3", "m4", tight=True)
    # the bias's VCASC, VDDA and VSSA leave at its bottom, jog left (met4, between the channel and the bias)
    # to three vertical runs (met3) down the left edge to their buses; the VSSA run also rises to the strap
    runs = {"VSSA": -EDGE_L + 600, "VDDA": -EDGE_L + 1500, "VCASC": -EDGE_L + 2400}
    for n, (net, jy) in enumerate((("VCASC", ch_top + 600), ("VDDA", ch_top + 1400), ("VSSA", ch_top + 2200))):
        r = bias.rect(bias_sp[net])
        RT.vwire(c, "m3", jy - 245, r.y1 + 10, r.cx, RT.SPINE_W)
        RT.stack(c, r.cx, jy, "m3", "m4", tight=True)
        RT.hwire(c, "m4", runs[net] - 245, r.cx + 245, jy, 400)
        RT.stack(c, runs[net], jy, "m3", "m4", tight=True)
        top = straps[net] + 245 if net in ("VSSA", "VDDA") and ends.get(net) else jy + 245
        RT.vwire(c, "m3", bus[net].cy - 245, top, runs[net], RT.SPINE_W)
        RT.stack(c, runs[net], bus[net].cy, "m3", "m4", tight=True)
    for net in ("VSSA", "VDDA"):          # the straps reach left to their runs
        if ends.get(net):
            RT.hwire(c, "m4", runs[net] - 245, min(r.cx for r in ends[net]), straps[net], 600)
            RT.stack(c, runs[net], straps[net], "m3", "m4", tight=True)
    # ---- ports ------------------------------------------------------------------------------------------
    top_y = max(i.bbox().y2 for i, _ in dec.values())
    pins: dict[str, tuple[str, Rect]] = {}
    pins["LOP"] = ("m4", R(bus["LOP"].x1, bus["LOP"].y1, bus["LOP"].x1 + 1000, bus["LOP"].y2))
    pins["LON"] = ("m4", R(bus["LON"].x1, bus["LON"].y1, bus["LON"].x1 + 1000, bus["LON"].y2))
    for kind, inst, sp, k in cols:
        if kind == "lsb":
            names = {f"{p}{i}": f"{p}{i}" for p in ("SELP", "SELPB", "SELN", "SELNB") for i in range(N_LSB)}
            names["LOEN"] = f"LOEN{N_MSB}"
        else:
            i = N_LSB + k
            names = {p: f"{p}{i}" for p in ("SELP", "SELPB", "SELN", "SELNB")}
            names.update({"CAL": f"CAL{k}", "CALB": f"CALB{k}", "LOEN": f"LOEN{k}"})
        for local, port in names.items():
            r = inst.rect(sp[local])
            pins[port] = ("m3", R(r.x1, r.y1, r.x2, r.y1 + 400))
    for net in ("VDDA", "VSSA", "OUTP", "OUTN", "VCASC", "SENSE"):
        b = bus[net]
        pins[net] = ("m4", R(b.x2 - 1000, b.y1, b.x2, b.y2))
    ir = bias.rect(bias_sp["IREF"])
    pins["IREF"] = ("m3", R(ir.x1, ir.y2 - 400, ir.x2, ir.y2))
    for k in range(N_MSB):
        r = arr.rect(ta.top[f"VT{k}"][0])
        RT.vwire(c, "m3", r.y2 - 10, top_y, r.cx, RT.SPINE_W)
        pins[f"VT{k}"] = ("m3", R(r.x1, top_y - 400, r.x2, top_y))
    for p in PORTS:
        if p not in pins:
            raise GeomError(f"rfdac_core: no pin drawn for port {p}")
        layer, r = pins[p]
        c.add(layer, r)              # paint in this cell under the label (a label binds to this cell's paint)
        c.label(layer, r, p, port=True)
    return c


def _label_column(c: Cell, sp: dict[str, Rect], col) -> None:
    """Port labels on a column cell's spines where they leave it (so the extracted child has ports)."""
    for sid, r in sp.items():
        if "#" in sid:
            continue
        if r.y2 >= col.y2:
            c.label("m3", R(r.x1, r.y2 - 400, r.x2, r.y2), sid, port=True)
        elif r.y1 <= col.y1:
            c.label("m3", R(r.x1, r.y1, r.x2, r.y1 + 400), sid, port=True)
        else:                       # an internal net: a plain label names it in the extracted netlist
            c.label("m3", R(r.x1, r.cy - 200, r.x2, r.cy + 200), sid)
