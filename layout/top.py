"""rfdac: the whole RF-DAC — the analog core above, the digital block (OpenROAD, in its deep n-well) below,
joined by a routed channel; the top cell's ports are the schematic's.

Channel: each of the digital block's outputs (met2 pins on its top edge) rises on met3 to a met4 track and
continues on met3 up to its port at the bottom edge of the core (the foot of a switch-column spine). Tracks
are filled bottom-up, left edge first (nets whose spans are apart share a track); where one net's rising
vertical from the digital block shares an x with another net's vertical down from the core, the first net's
track must lie below the second's (vertical constraint), so a track only takes nets whose constraints are met.
"""
from __future__ import annotations

from pathlib import Path

from . import core as CORE
from . import digital as DIG
from . import route as RT
from .geom import Cell, GeomError, R, Rect, snap

TOP = "rfdac"
AREA_ROW = "area_rfdac"
PEX_CELLS = ["rfdac", "rfdac_core"]       # the full-chip benches simulate rfdac, the core benches rfdac_core
TRACK_P = 750
X_CLEAR = 700
N_MSB = 15
PORTS = (["LOP", "LON", "CLK", "SIGN"] + [f"D{i}" for i in range(7, -1, -1)] + ["CALEN"]
         + [f"CALSEL{i}" for i in range(3, -1, -1)]
         + ["VDDA", "VSSA", "VDDD", "VSSD", "IREF", "OUTP", "OUTN", "VCASC", "SENSE"] + [f"VT{k}" for k in range(N_MSB)])
MAG2 = {"metal1": "m1", "metal2": "m2", "metal3": "m3", "metal4": "m4", "metal5": "m5"}


def channel_tracks(nets: list[str], bot: dict[str, int], top: dict[str, int]) -> dict[str, int]:
    """Track index per net (0 = nearest the digital block): constrained left-edge."""
    must_below = {j: {i for i in nets if i != j and abs(bot[i] - top[j]) < X_CLEAR} for j in nets}
    span = {n: (min(bot[n], top[n]) - 400, max(bot[n], top[n]) + 400) for n in nets}
    placed: dict[str, int] = {}
    t = 0
    while len(placed) < len(nets):
        cand = sorted((n for n in nets if n not in placed and must_below[n] <= set(placed)), key=lambda n: span[n][0])
        if not cand:
            raise GeomError(f"channel: cyclic constraints among {sorted(set(nets) - set(placed))[:6]}")
        end = None
        for n in cand:
            if end is None or span[n][0] >= end + 300:
                placed[n] = t
                end = span[n][1]
        t += 1
    return placed


def build() -> Cell:
    core = CORE.build()
    dig = DIG.load_cell()                      # made by `make layout-digital` (OpenROAD), loaded as is
    c = Cell(TOP)
    cb, db = core.bbox(), dig.bbox()
    dig_pins = {lb.text: (MAG2.get(lb.layer, lb.layer), lb.rect) for lb in dig.labels if lb.port is not None}
    core_pins = {lb.text: (lb.layer, lb.rect) for lb in core.labels if lb.port is not None}
    # the digital block's outputs are the core's inputs, by name
    nets = [n for n, (layer, r) in dig_pins.items() if n in core_pins and layer == "m2"]
    # digital block at the origin; core above it, its column feet over the digital's outputs
    dx = 0
    feet_x = {n: core_pins[n][1].cx for n in nets}
    pins_x = {n: dig_pins[n][1].cx for n in nets}
    # the digital block's pins were placed under the core's feet with the core at core_x (pnr.json); try small
    # shifts around it: some leave the vertical constraints cyclic (no track order exists); keep the shift
    # that needs the fewest tracks
    import json
    pnr = json.loads((Path(dig.source_dir) / "pnr.json").read_text())
    centre = snap(pnr["core_x_um"] * 1000)
    best = None
    for d in range(0, 2000, 25):
        for shift in (centre + d, centre - d):
            try:
                tr = channel_tracks(nets, pins_x, {n: feet_x[n] + shift for n in nets})
            except GeomError:
                continue
            if best is None or max(tr.values()) < max(best[1].values()):
                best = (shift, tr)
        if best is not None and d >= 500:
            break
    if best is None:
        raise GeomError("channel: no core offset gives acyclic vertical constraints")
    shift, tr = best
    n_tr = max(tr.values()) + 1
    ch_y0 = db.y2 + 2500                   # first track: clear of the digital block's n-well ring
    core_y = ch_y0 + n_tr * TRACK_P + 2500
    di = c.place(dig, "dig", dx - db.x1, -db.y1)
    ci = c.place(core, "core", shift, core_y - cb.y1)
    for n in nets:
        pr = di.rect(dig_pins[n][1])
        fr = ci.rect(core_pins[n][1])
        ty = ch_y0 + tr[n] * TRACK_P
        # from the digital pin: met2 up out of the block, via to met3, met3 up to the track
        c.add("m2", R(pr.x1, pr.y1, pr.x2, pr.y2 + 900))
        RT.stack(c, pr.cx, pr.y2 + 600, "m2", "m3", tight=True)
        RT.vwire(c, "m3", pr.y2 + 400, ty + 200, pr.cx, RT.SPINE_W)
        RT.stack(c, pr.cx, ty, "m3", "m4", tight=True)
        hx1, hx2 = min(pr.cx, fr.cx) - 200, max(pr.cx, fr.cx) + 200
        if hx2 - hx1 < 700:                     # met4 minimum area (0.24 um^2 at 0.4 um width)
            hx1, hx2 = snap((hx1 + hx2) / 2) - 350, snap((hx1 + hx2) / 2) + 350
        RT.hwire(c, "m4", hx1, hx2, ty, 400)
        if abs(pr.cx - fr.cx) >= 700:           # closer, the met3 bridge below joins them (one via)
            RT.stack(c, fr.cx, ty, "m3", "m4", tight=True)
        RT.vwire(c, "m3", ty - 200, fr.y1 + 10, fr.cx, RT.SPINE_W)
        if 0 < abs(pr.cx - fr.cx) < 1100:     # the net's two verticals nearly meet: one met3 shape, no gap
            c.add("m3", R(min(pr.cx, fr.cx) - 200, ty - 200, max(pr.cx, fr.cx) + 200, ty + 200))
        # name the net as the schematic does (benches probe these nodes)
        c.label("m4", R(min(pr.cx, fr.cx) - 200, ty - 200, max(pr.cx, fr.cx) + 200, ty + 200), n)
    # ---- ports --------------------------------------------------------------------------------------
    pins: dict[str, tuple[str, Rect]] = {}
    for p in PORTS:
        if p in core_pins and p not in nets:
            layer, r = core_pins[p]
            pins[p] = (layer, ci.rect(r))
        elif p in dig_pins:
            layer, r = dig_pins[p]
            pins[p] = (layer, di.rect(r))
    for p in PORTS:
        if p not in pins:
            raise GeomError(f"rfdac: no pin for port {p}")
        layer, r = pins[p]
        c.add(layer, r)
        c.label(layer, r, p, port=True)
    return c


# ---- planted faults (tests apply one to a fresh build, drawn into a temporary folder) -------------------
def _child(c: Cell, name: str) -> Cell:
    for i in c.insts:
        if i.cell.name == name:
            return i.cell
        if not i.cell.external:
            try:
                return _child(i.cell, name)
            except GeomError:
                pass
    raise GeomError(f"no cell {name} below {c.name}")


def _inst(c: Cell, name: str):
    return next(i for i in c.insts if i.name == name)


def fault_quad_spacing(c: Cell) -> None:
    """Cut the spacing between two quad fingers: one LO-quad gate (low-Vt finger) of the MSB column widened
    into its neighbour's contact gap."""
    sw = _child(c, "sw_msb")
    gate = next(r for layer, r in sw.rects if layer == "nfetlvt")
    sw.add("poly", R(gate.x2, gate.y1 - 100, gate.x2 + 150, gate.y2 + 100))


def fault_vssa_vssd_short(c: Cell) -> None:
    """Short the analog and the digital ground: a met5 strap from a VSSD strap of the digital block (met4)
    to the core's VSSA bus (met4), with a via4 at each end."""
    dig, core = _inst(c, "dig"), _inst(c, "core")
    vssd = next(dig.rect(lb.rect) for lb in dig.cell.labels if lb.text == "VSSD")
    vssa = next(core.rect(lb.rect) for lb in core.cell.labels if lb.text == "VSSA")
    bus_y = vssa.cy
    x = vssd.cx
    top_of_dig = dig.bbox().y2
    RT.stack(c, x, top_of_dig - 2000, "m4", "m5")
    RT.stack(c, x, bus_y, "m4", "m5")
    RT.vwire(c, "m5", top_of_dig - 2800, bus_y + 800, x, 1600)


def fault_open_output(c: Cell) -> None:
    """Open a net: the first MSB column's OUTP no longer reaches the OUTP bus (its via3 removed)."""
    core = _inst(c, "core").cell
    outp = next(lb.rect for lb in core.labels if lb.text == "OUTP")
    vias = sorted((r for layer, r in core.rects if layer == "via3" and outp.y1 <= r.cy <= outp.y2),
                  key=lambda r: r.x1)
    core.rects.remove(("via3", vias[1]))          # vias[0]: the LSB block; [1]: MSB column 0


def fault_lo_shield(c: Cell) -> None:
    """Remove one grounded shield spine beside the LO driver outputs in the MSB columns."""
    from .cells import LO_SHIELDED
    sw = _child(c, "sw_msb")
    x = 450 + LO_SHIELDED.index("VSSA#3") * RT.SPINE_PITCH
    hit = [(layer, r) for layer, r in sw.rects if layer == "m3" and r.cx == x and r.h > 10000]
    for item in hit:
        sw.rects.remove(item)
    if not hit:
        raise GeomError("shield spine not found")


FAULTS = {"quad_spacing": fault_quad_spacing, "vssa_vssd_short": fault_vssa_vssd_short,
          "open_output": fault_open_output, "lo_shield": fault_lo_shield}
