"""Routing primitives: via stacks with legal landing pads, wires, and vertical met3 spines.

Layers bottom-up: li, m1, m2, m3, m4, m5. A via stack between two layers draws every via of the way with the
smallest pads that meet enclosure and minimum-area rules (sizes from the kit's Magic deck, see tech.py).
"""
from __future__ import annotations

from .geom import Cell, GeomError, R, Rect, snap

LAYERS = ["li", "m1", "m2", "m3", "m4", "m5"]
VIA = {"li": "viali", "m1": "via1", "m2": "via2", "m3": "via3", "m4": "via4"}   # via from layer up
# drawn via size (Magic draws via1..3 with their metal border)
VIA_SIZE = {"viali": 170, "via1": 260, "via2": 280, "via3": 320, "via4": 1180}
# landing pad (w, h) on the layer below / above each via: enclosure and minimum area met
PAD_BELOW = {"viali": (170, 330), "via1": (320, 260), "via2": (370, 280), "via3": (380, 320), "via4": (1180, 1180)}
PAD_ABOVE = {"viali": (290, 290), "via1": (320, 260), "via2": (490, 490), "via3": (490, 490), "via4": (1420, 1420)}
# the same without the minimum-area growth: for a via that lands on a wire which continues on that layer
PAD_ABOVE_TIGHT = {"viali": (290, 230), "via1": (320, 260), "via2": (330, 330), "via3": (330, 330),
                   "via4": (1420, 1420)}
WIDTH = {"li": 170, "m1": 140, "m2": 140, "m3": 300, "m4": 300, "m5": 1600}
SPACE = {"li": 170, "m1": 140, "m2": 140, "m3": 300, "m4": 300, "m5": 1600}
MIN_PAD = {"li": (170, 330), "m1": (290, 290), "m2": (260, 260), "m3": (490, 490), "m4": (490, 490)}


def centred(cx: int, cy: int, w: int, h: int) -> Rect:
    x1, y1 = snap(cx - w / 2), snap(cy - h / 2)
    return Rect(x1, y1, x1 + snap(w), y1 + snap(h))


def stack(c: Cell, cx: int, cy: int, lo: str, hi: str, rot: bool = False, tight: bool = False) -> dict[str, Rect]:
    """Vias from layer `lo` up to `hi` centred at (cx, cy); returns the pad drawn on each layer.
    rot=True turns the directional pads (longer side vertical instead of horizontal); tight=True draws only
    the enclosure on the top layer (the caller's wire there gives the area)."""
    i, j = LAYERS.index(lo), LAYERS.index(hi)
    if j <= i:
        raise GeomError(f"stack: {lo} is not below {hi}")
    pads: dict[str, list[Rect]] = {}
    for k in range(i, j):
        v = VIA[LAYERS[k]]
        s = VIA_SIZE[v]
        c.add(v, centred(cx, cy, s, s))
        above = PAD_ABOVE_TIGHT[v] if (tight and k == j - 1) else PAD_ABOVE[v]
        for layer, (w, h) in ((LAYERS[k], PAD_BELOW[v]), (LAYERS[k + 1], above)):
            if rot:
                w, h = h, w
            pads.setdefault(layer, []).append(centred(cx, cy, w, h))
    out = {}
    for layer, rs in pads.items():
        b = rs[0]
        for r in rs[1:]:
            b = b.union(r)
        # a pad must hold both vias' enclosures: take the union box
        out[layer] = c.add(layer, b)
    return out


def hwire(c: Cell, layer: str, x1: int, x2: int, cy: int, w: int | None = None) -> Rect:
    w = w or WIDTH[layer]
    y1 = snap(cy - w / 2)
    return c.add(layer, R(min(x1, x2), y1, max(x1, x2), y1 + snap(w)))


def vwire(c: Cell, layer: str, y1: int, y2: int, cx: int, w: int | None = None) -> Rect:
    w = w or WIDTH[layer]
    x1 = snap(cx - w / 2)
    return c.add(layer, R(x1, min(y1, y2), x1 + snap(w), max(y1, y2)))


SPINE_W = 400       # met3 spine: holds a via2 (280 + 2 x 25) and a via3 landing
SPINE_PITCH = 700


class Spines:
    """Vertical met3 spines at given x positions (a spine id is a net, or 'NET#k' for an extra spine of the
    same net, e.g. a grounded shield beside an LO line).

    connect(id, terminals) joins every terminal to the spine:
      ('m2', rect)  a horizontal met2 rail that crosses the spine's x: via2 at the crossing
      ('m1', rect)  a met1 pad: via1 on the pad, a met2 jog to the spine, via2
      ('m4', rect)  a horizontal met4 bus crossing the spine: via3
    The spine runs from the lowest to the highest terminal, or on to y_lo / y_hi when given.
    """

    def __init__(self, c: Cell):
        self.c = c
        self.x: dict[str, int] = {}
        self.rects: dict[str, Rect] = {}

    def assign(self, sid: str, x: int):
        if sid in self.x:
            raise GeomError(f"spine {sid} assigned twice")
        self.x[sid] = x

    def connect(self, sid: str, terminals: list[tuple[str, Rect]], y_lo: int | None = None,
                y_hi: int | None = None) -> Rect:
        x = self.x[sid]
        ys = []
        for layer, r in terminals:
            if layer == "m2":
                if not (r.x1 + 185 <= x <= r.x2 - 185):
                    raise GeomError(f"spine {sid} at x={x} misses its met2 rail {r}")
                stack(self.c, x, r.cy, "m2", "m3", tight=True)
                ys.append(r.cy)
            elif layer == "m1":
                px = snap(min(max(x, r.x1 + 160), r.x2 - 160)) if r.w >= 320 else r.cx
                pads = stack(self.c, px, r.cy, "m1", "m2", rot=r.w < 320)
                self.c.add("m1", pads["m1"].union(r) if r.w < 400 and r.h < 400 else pads["m1"])   # no notch
                top = stack(self.c, x, r.cy, "m2", "m3", tight=True)
                # one met2 rectangle over both via pads and the jog between them: no notches
                self.c.add("m2", pads["m2"].union(top["m2"]))
                ys.append(r.cy)
            elif layer == "m4":
                stack(self.c, x, r.cy, "m3", "m4", tight=True)
                ys.append(r.cy)
            else:
                raise GeomError(f"spine terminal on {layer} not supported")
        if not ys and (y_lo is None or y_hi is None):
            raise GeomError(f"spine {sid} has no terminal")
        lo = min(ys + ([y_lo] if y_lo is not None else []))
        hi = max(ys + ([y_hi] if y_hi is not None else []))
        r = vwire(self.c, "m3", lo - 245 if y_lo is None else lo, hi + 245 if y_hi is None else hi, x, SPINE_W)
        self.rects[sid] = r
        return r
