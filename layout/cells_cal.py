"""Generators for the comparator and calibration layouts (issue 7): via stacks, wires, tap and well guard rings,
deep n-well isolation, res_high_po resistors with dummies, and the schematic's device list.

All numbers are nm on the 5 nm grid; rules come from `layout.tech` where it has them, the rest are named here
with the rule they follow. Magic's contact types are drawn as described in `layout.tech` (via1/via2/via3 with
their metal border, mcon/licon as the cut).
"""
from __future__ import annotations

from dataclasses import dataclass

from . import tech as T
from .geom import Cell, R, Rect, snap

# ---- rules used here that layout.tech does not name
M3_MIN_AREA = 240_000          # um^2 * 1e6: met3.6 0.24 um^2 (nm^2)
M4_MIN_AREA = 240_000
VIA1_M_EXT = T.M1_ENC_VIA1_1   # metal past a drawn via1, one direction
VIA2_M2_EXT = T.M2_ENC_VIA2_1  # met2 past a drawn via2, one direction
VIA3 = T.VIA3                  # drawn via3 (with border)
NWELL_DNW_OUT = 400            # nwell.5a: nwell past the deep n-well edge (outside)
NWELL_DNW_IN = 1030            # nwell.7: nwell inside the deep n-well edge
DNW_NWELL_S = 4500             # nwell.7 spacing: other nwell to a deep n-well
PSD_NWELL_S = 130              # p+ tap to nwell
NDIFF_NWELL_S = T.NWELL_S_NDIFF
RES_HEAD = 2160                # res_high_po contact head length (xpc), as the kit's generator draws it
RES_L_EXTRA = 160              # Magic extracts l = body + 0.16 um (sky130A.tech, res_high_po devices)
RES_S = 1070                   # drawn spacing between res_high_po stripes (poly resistor spacing + margin)
RES_DIFF_S = 480               # poly.9: poly resistor to diffusion


def c2(v: float) -> int:
    """Half of an even nm value kept on the grid (centre offsets)."""
    return snap(v / 2)


# ---------------------------------------------------------------------------------------------------
# wires and contacts (centred at x, y)

def wire(c: Cell, layer: str, x1: int, y1: int, x2: int, y2: int, w: int) -> Rect:
    """A straight wire from (x1, y1) to (x2, y2) (horizontal or vertical) of width w, ends extended by w/2."""
    h = c2(w)
    if y1 == y2:
        return c.box(layer, min(x1, x2) - h, y1 - h, max(x1, x2) + h, y1 - h + w)
    if x1 == x2:
        return c.box(layer, x1 - h, min(y1, y2) - h, x1 - h + w, max(y1, y2) + h)
    raise ValueError("wire: only horizontal or vertical")


def sq(c: Cell, layer: str, x: int, y: int, w: int, h: int | None = None) -> Rect:
    h = w if h is None else h
    return c.box(layer, x - c2(w), y - c2(h), x - c2(w) + w, y - c2(h) + h)


def mcon(c: Cell, x: int, y: int, horiz: bool = False):
    """li -> met1 contact: the cut, li pad (170 x 330) and met1 pad (enclosure 30 / 60)."""
    sq(c, "viali", x, y, T.MCON)
    if horiz:
        sq(c, "li", x, y, T.MCON + 2 * T.LI_ENC_LICON_1, T.MCON)
        sq(c, "m1", x, y, T.MCON + 2 * T.M1_ENC_MCON_1, T.MCON + 2 * T.M1_ENC_MCON)
    else:
        sq(c, "li", x, y, T.MCON, T.MCON + 2 * T.LI_ENC_LICON_1)
        sq(c, "m1", x, y, T.MCON + 2 * T.M1_ENC_MCON, T.MCON + 2 * T.M1_ENC_MCON_1)


def polycon(c: Cell, x: int, y: int, horiz: bool = True):
    """poly -> li contact: licon, poly pad (enclosure 50 / 80), li pad (80 in one direction)."""
    sq(c, "pc", x, y, T.LICON)
    if horiz:
        sq(c, "poly", x, y, T.LICON + 2 * T.POLY_ENC_LICON_1, T.LICON + 2 * T.POLY_ENC_LICON)
        sq(c, "li", x, y, T.LICON + 2 * T.LI_ENC_LICON_1, T.LICON)
    else:
        sq(c, "poly", x, y, T.LICON + 2 * T.POLY_ENC_LICON, T.LICON + 2 * T.POLY_ENC_LICON_1)
        sq(c, "li", x, y, T.LICON, T.LICON + 2 * T.LI_ENC_LICON_1)


def via1(c: Cell, x: int, y: int, horiz: bool = True, m2_horiz: bool | None = None):
    """met1 -> met2: drawn via1 with both metals extended 30 nm in one direction (met1 along `horiz`, met2
    along `m2_horiz`, by default the same)."""
    sq(c, "via1", x, y, T.VIA1)
    m2_horiz = horiz if m2_horiz is None else m2_horiz
    for layer, hz in (("m1", horiz), ("m2", m2_horiz)):
        ex, ey = (T.VIA1 + 2 * VIA1_M_EXT, T.VIA1) if hz else (T.VIA1, T.VIA1 + 2 * VIA1_M_EXT)
        sq(c, layer, x, y, ex, ey)


def via2(c: Cell, x: int, y: int, horiz: bool = True):
    """met2 -> met3: drawn via2, met2 extended 45 nm in one direction, met3 25 nm all round."""
    sq(c, "via2", x, y, T.VIA2)
    ex, ey = (T.VIA2 + 2 * VIA2_M2_EXT, T.VIA2) if horiz else (T.VIA2, T.VIA2 + 2 * VIA2_M2_EXT)
    sq(c, "m2", x, y, ex, ey)
    sq(c, "m3", x, y, T.VIA2 + 2 * T.M3_ENC_VIA2)


def via3(c: Cell, x: int, y: int, horiz: bool = True):
    """met3 -> met4: drawn via3, met3 extended 30 nm in one direction, met4 5 nm all round."""
    sq(c, "via3", x, y, VIA3)
    ex, ey = (VIA3 + 2 * T.M3_ENC_VIA3_1, VIA3) if horiz else (VIA3, VIA3 + 2 * T.M3_ENC_VIA3_1)
    sq(c, "m3", x, y, ex, ey)
    sq(c, "m4", x, y, VIA3 + 2 * T.M4_ENC_VIA3)


LAYERS = ["li", "m1", "m2", "m3", "m4"]


def stack(c: Cell, x: int, y: int, lo: str, hi: str, horiz: bool = True):
    """Contacts from layer `lo` up to `hi` (li, m1, m2, m3, m4) at one point."""
    i, j = LAYERS.index(lo), LAYERS.index(hi)
    for k in range(i, j):
        a = LAYERS[k]
        if a == "li":
            mcon(c, x, y, horiz)
        elif a == "m1":
            via1(c, x, y, horiz)
        elif a == "m2":
            via2(c, x, y, horiz)
        elif a == "m3":
            via3(c, x, y, horiz)
    if i < LAYERS.index("m3") < j:
        sq(c, "m3", x, y, 330, 730)                 # met3 passed through: minimum area


# ---------------------------------------------------------------------------------------------------
# taps and rings

def tap_bar(c: Cell, r: Rect, kind: str, metal: bool = True):
    """A tap of diffusion rectangle r (kind 'p': psd/psc, 'n': nsd/nsc) with a contact row along its long side,
    li over it and met1 over that."""
    dl, cl = ("psd", "psc") if kind == "p" else ("nsd", "nsc")
    c.add(dl, r)
    e1, e0 = T.TAP_ENC_LICON_1, 60          # licon in tap: 120 along, 60 across (w >= 290)
    if r.w >= r.h:
        cc = R(r.x1 + e1, r.cy - c2(T.LICON), r.x2 - e1, r.cy - c2(T.LICON) + T.LICON)
        li = R(cc.x1 - T.LI_ENC_LICON_1, cc.y1, cc.x2 + T.LI_ENC_LICON_1, cc.y2)
        m1 = R(cc.x1 - T.M1_ENC_MCON_1, cc.y1 - T.M1_ENC_MCON, cc.x2 + T.M1_ENC_MCON_1, cc.y2 + T.M1_ENC_MCON)
    else:
        cc = R(r.cx - c2(T.LICON), r.y1 + e1, r.cx - c2(T.LICON) + T.LICON, r.y2 - e1)
        li = R(cc.x1, cc.y1 - T.LI_ENC_LICON_1, cc.x2, cc.y2 + T.LI_ENC_LICON_1)
        m1 = R(cc.x1 - T.M1_ENC_MCON, cc.y1 - T.M1_ENC_MCON_1, cc.x2 + T.M1_ENC_MCON, cc.y2 + T.M1_ENC_MCON_1)
    del e0
    c.add(cl, cc)
    c.add("li", li)
    if metal:
        c.add("viali", cc)
        return c.add("m1", m1)
    return None


def ring_sides(outer: Rect, w: int) -> list[Rect]:
    """The four sides of a closed ring of width w inside `outer` (bottom, top, left, right)."""
    o = outer
    return [R(o.x1, o.y1, o.x2, o.y1 + w), R(o.x1, o.y2 - w, o.x2, o.y2),
            R(o.x1, o.y1 + w, o.x1 + w, o.y2 - w), R(o.x2 - w, o.y1 + w, o.x2, o.y2 - w)]


def tap_ring(c: Cell, outer: Rect, w: int, kind: str) -> list[Rect]:
    """A closed tap ring: diffusion, contacts, li and a closed met1 ring. Returns the met1 sides."""
    dl = "psd" if kind == "p" else "nsd"
    sides = ring_sides(outer, w)
    for s in sides:
        c.add(dl, s)
    # contact rows along each side (away from the corners), li and met1 closed around
    for s in sides[:2]:
        tap_bar(c, R(s.x1 + w, s.y1, s.x2 - w, s.y2), kind)
    for s in sides[2:]:
        tap_bar(c, s, kind)
    m1w = w - 2 * 30
    inner = R(outer.x1 + 30, outer.y1 + 30, outer.x2 - 30, outer.y2 - 30)
    ms = ring_sides(inner, m1w)
    for s in ms:
        c.add("m1", s)
    lis = ring_sides(R(outer.x1 + 60, outer.y1 + 60, outer.x2 - 60, outer.y2 - 60), w - 120)
    for s in lis:
        c.add("li", s)
    return ms


@dataclass
class Isolation:
    """What `dnwell_guard` drew (parent coordinates)."""
    dnwell: Rect
    nwell_ring: list[Rect]      # met1 of the n-tap ring (VDD of the well)
    inner_ring: list[Rect]      # met1 of the p+ ring on the isolated p-well
    outer_ring: list[Rect]      # met1 of the p+ ring on the substrate (empty if none)
    core: Rect                  # the free area inside the inner ring
    bbox: Rect


NW_RING_W = 1840     # nwell ring width: 400 outside + 1440 inside the deep n-well edge (>= 1030)
NTAP_W = 290
PTAP_W = 290
RING_GAP = 490       # p+ ring to nwell (>= 130; also keeps nwell-to-nwell >= 1270 across an inner ring)


def dnwell_guard(c: Cell, core: Rect, outer_ring: bool = True, inner_ring: bool = True) -> Isolation:
    """Deep n-well isolation around `core` (the device area): an inner p+ tap ring on the isolated p-well, the
    n-well ring (with its n+ tap) overlapping the deep n-well edge, and an outer p+ ring on the substrate.
    Inner devices must keep their own spacing to the inner ring (the core is the ring's inside)."""
    ir = core.grown(PTAP_W) if inner_ring else core
    inner = tap_ring(c, ir, PTAP_W, "p") if inner_ring else []
    nw_in = ir.grown(RING_GAP)                         # inner edge of the nwell ring
    dn = nw_in.grown(NW_RING_W - NWELL_DNW_OUT)        # deep n-well edge
    nw_out = dn.grown(NWELL_DNW_OUT)
    c.add("dnwell", dn)
    for s in ring_sides(nw_out, NW_RING_W):
        c.add("nwell", s)
    # n+ tap ring centred in the nwell ring's inside part
    t_out = nw_out.grown(-(NW_RING_W - NTAP_W) // 2 // 5 * 5)
    nring = tap_ring(c, t_out, NTAP_W, "n")
    outer = []
    box = nw_out
    if outer_ring:
        o = nw_out.grown(RING_GAP + PTAP_W)
        outer = tap_ring(c, o, PTAP_W, "p")
        box = o
    return Isolation(dn, nring, inner, outer, core, box)


# ---------------------------------------------------------------------------------------------------
# res_high_po

@dataclass
class Res:
    lo: Rect        # met1 of the lower head
    hi: Rect        # met1 of the upper head
    body: Rect


def res_high_po(c: Cell, x: int, y: int, w: int, l: int, dummy: bool = False) -> Res:
    """A res_high_po stripe of width w whose extracted length is l, body from (x - w/2, y) upwards, heads of
    RES_HEAD below and above. A dummy is the same stripe all in resistor poly with no contacts: Magic
    extracts no device from it (no terminals), so it shapes the neighbours' surroundings only."""
    body = l - RES_L_EXTRA
    x1, x2 = x - c2(w), x - c2(w) + w
    if dummy:
        b = c.box("xhrpoly", x1, y - RES_HEAD, x2, y + body + RES_HEAD)
        return Res(b, b, b)
    b = c.box("xhrpoly", x1, y, x2, y + body)
    out = []
    for y1 in (y - RES_HEAD, y + body):
        c.box("xpc", x1, y1, x2, y1 + RES_HEAD)
        # the kit generator's head: viali inset 80 nm across, 85 nm along; met1 inset 50 / 25
        c.box("viali", x1 + 80, y1 + 85, x2 - 80, y1 + RES_HEAD - 85)
        out.append(c.box("m1", x1 + 50, y1 + 25, x2 - 50, y1 + RES_HEAD - 25))
    return Res(out[0], out[1], b)


def res_high_po_h(c: Cell, x: int, y: int, w: int, l: int, dummy: bool = False) -> Res:
    """A horizontal res_high_po stripe (width w, extracted length l) centred on y, body from x to the right;
    heads of RES_HEAD left and right. `lo` is the left head's met1, `hi` the right one's."""
    body = l - RES_L_EXTRA
    y1, y2 = y - c2(w), y - c2(w) + w
    if dummy:
        b = c.box("xhrpoly", x - RES_HEAD, y1, x + body + RES_HEAD, y2)
        return Res(b, b, b)
    b = c.box("xhrpoly", x, y1, x + body, y2)
    out = []
    for x1 in (x - RES_HEAD, x + body):
        c.box("xpc", x1, y1, x1 + RES_HEAD, y2)
        c.box("viali", x1 + 85, y1 + 80, x1 + RES_HEAD - 85, y2 - 80)
        out.append(c.box("m1", x1 + 25, y1 + 50, x1 + RES_HEAD - 25, y2 - 50))
    return Res(out[0], out[1], b)


# ---------------------------------------------------------------------------------------------------
# MOS chains: one diffusion, vertical gates of their own length, a contact column between gates

CHAIN_LAYERS = {"nfet": ("ndiff", "ndc"), "pfet": ("pdiff", "pdc")}


@dataclass
class ChainOut:
    diff: Rect
    cx: list          # contact column centre x, left to right
    nets: list        # contact nets
    gx: list          # gate centre x
    gl: list          # gate lengths
    gnets: list
    m1: list          # contact met1 pads (one per column, None if not drawn)
    y0: int
    w: int


def chain_x(x0: int, lengths: list[int], gap: int = T.LICON_GATE_S) -> tuple[list[int], list[int], int]:
    """Contact centres, gate left edges and the right edge of a chain starting at x0 (diffusion left edge);
    `gap` is the contact-to-gate spacing (licon.11 minimum by default)."""
    cx, gx = [], []
    x = x0 + T.DIFF_ENC_LICON                       # licon left edge
    for L in lengths:
        cx.append(x + c2(T.LICON))
        g = x + T.LICON + gap
        gx.append(g)
        x = g + L + gap
    cx.append(x + c2(T.LICON))
    return cx, gx, x + T.LICON + T.DIFF_ENC_LICON


def chain(c: Cell, x0: int, y0: int, kind: str, w: int, nets: list[str], gates: list[tuple[str, int]],
          ext_bot: int = T.POLY_EXT, ext_top: int = T.POLY_EXT, m1: set | None = None,
          gap: int = T.LICON_GATE_S) -> ChainOut:
    """A MOS chain at diffusion lower-left (x0, y0): contact nets `nets` (one more than gates), gates
    [(net, L)] with vertical poly extending ext_bot / ext_top past the diffusion. Contacts get li; those whose
    index is in `m1` (default: all) also an mcon and a met1 pad of the column's height."""
    dl, cl = CHAIN_LAYERS[kind]
    cx, gx, x2 = chain_x(x0, [L for _, L in gates], gap)
    diff = c.box(dl, x0, y0, x2, y0 + w)
    pads = []
    e = T.DIFF_ENC_LICON_1 if w >= T.LICON + 2 * T.DIFF_ENC_LICON_1 else T.DIFF_ENC_LICON
    for k, x in enumerate(cx):
        cc = R(x - c2(T.LICON), y0 + e, x - c2(T.LICON) + T.LICON, y0 + w - e)
        c.add(cl, cc)
        c.add("li", R(cc.x1, cc.y1 - T.LI_ENC_LICON_1, cc.x2, cc.y2 + T.LI_ENC_LICON_1))
        if m1 is None or k in m1:
            c.add("viali", R(cc.x1, cc.y1, cc.x2, cc.y2) if cc.h >= T.MCON else R(cc.x1, cc.cy - 85, cc.x2, cc.cy + 85))
            pads.append(c.add("m1", R(cc.x1 - T.M1_ENC_MCON, min(cc.y1, cc.cy - 85) - T.M1_ENC_MCON_1,
                                       cc.x2 + T.M1_ENC_MCON, max(cc.y2, cc.cy + 85) + T.M1_ENC_MCON_1)))
        else:
            pads.append(None)
    for (net, L), g in zip(gates, gx):
        c.box("poly", g, y0 - ext_bot, g + L, y0 + w + ext_top)
    return ChainOut(diff, cx, list(nets), [g + c2(L) for (_, L), g in zip(gates, gx)], [L for _, L in gates],
                    [n for n, _ in gates], pads, y0, w)


# ---------------------------------------------------------------------------------------------------
# the schematic's devices (the LVS netlist the layout must match), from the generator that writes it

@dataclass
class Dev:
    name: str       # instance name as the schematic writes it (XM1, XXRA, ...)
    model: str      # nfet_01v8, pfet_01v8, res_high_po_1p41, ...
    w: int          # nm (resistors: the model's width)
    l: int          # nm
    mult: int
    pins: dict      # D/G/S/B or P/M/B -> net


def schematic_devices(block: str) -> dict[str, Dev]:
    """The kit devices of `block` (name -> Dev) exactly as xschem/generate.py places them from
    analysis/sizing.json: the generator is run with a recording schematic, so no size or net is typed twice."""
    from unittest import mock

    from slate import sizing
    from slate.xsch import Schematic
    from xschem import generate as G

    calls = []

    class Rec(Schematic):
        def add(self, ref, inst_attrs, conns):
            calls.append((ref, dict(inst_attrs), dict(conns)))
            return super().add(ref, inst_attrs, conns)

    z = sizing.load()
    with mock.patch.object(G, "Schematic", Rec):
        {"cmp_strongarm": G.comparator, "cal": G.cal}[block](z)
    out: dict[str, Dev] = {}
    for ref, a, conns in calls:
        if not ref.startswith("sky130_fd_pr/"):
            continue
        model = a["model"]
        name = ("X" + a["name"]) if not a["name"].startswith("X") else a["name"]
        if model.startswith("res_high_po"):
            w = {"0p35": 350, "0p69": 690, "1p41": 1410, "2p85": 2850, "5p73": 5730}[model.split("_")[-1]]
        else:
            w = snap(float(a["W"]) * 1000)
        out[name] = Dev(name, model, w, snap(float(a["L"]) * 1000), int(a.get("mult", 1)), conns)
    return out
