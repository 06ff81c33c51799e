"""Compose a cell from MOS strips stacked in a column, joined by vertical met3 spines.

Each device group is a `Dev` (one mos_strip). Strips are stacked bottom-up; every strip's met2 rails are
extended over the whole column width, so a net's spine can sit at any x; gate pins (met1 landings at the
strip ends) reach their spine through a met2 jog at the gate bar's height, where no rail runs. pfet strips
get an n-well with an n-tap (VDDA); p-taps (VSSA) go below the column and between nfet strips so that no
n-diffusion is further than LU.2 allows from a tap.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from . import route as RT
from .devices import Strip, mos_strip, tap_row
from .geom import Cell, GeomError, R, Rect, snap, um

GAP = 300                 # between stacked strip bounding boxes


class TooNarrow(GeomError):
    def __init__(self, need: int):
        super().__init__(f"column too narrow for its spines: needs {need} nm")
        self.need = need
TAP_H = 290


@dataclass
class Dev:
    kind: str                   # nfet / nfet_lvt / pfet
    w: float                    # um, per finger
    l: float                    # um
    diff: list[str]             # diffusion nets, left to right (fingers + 1)
    gates: list[str]            # gate net of each finger
    top: list[str] = field(default_factory=list)   # gate nets contacted above the diffusion
    down: list[str] | None = None                  # diffusion nets on the lower rail band (default: the first)
    x: int = 0                                     # offset of the strip's left edge from the column's (nm)
    local: list[str] = field(default_factory=list)  # nets whose rails stay short (not over the whole column)
    same_row: bool = False                         # beside the previous strip (x ranges must not meet)
    local_ext: int = 1050                          # how far a short rail reaches past its fingers (nm)


@dataclass
class Column:
    cell: Cell
    x1: int
    x2: int
    y1: int
    y2: int
    terms: dict[str, list[tuple[str, Rect]]] = field(default_factory=dict)
    xlim: dict[str, tuple[int, int]] = field(default_factory=dict)    # net -> where its spine may go
    spines: RT.Spines | None = None

    def add_term(self, net: str, layer: str, r: Rect):
        self.terms.setdefault(net, []).append((layer, r))


def _strip(dev: Dev) -> tuple[Cell, Strip]:
    scratch = Cell("scratch")
    nets = list(dict.fromkeys(dev.diff))
    down = dev.down if dev.down is not None else [nets[0]]
    up = [n for n in nets if n not in down]
    top = dev.top if dev.top else [dev.gates[0]]
    st = mos_strip(scratch, 0, 0, dev.kind, um(dev.w), um(dev.l), dev.diff, dev.gates, up=up, down=down,
                   top_gates=top, local=tuple(dev.local), local_ext=dev.local_ext)
    return scratch, st


def _moved_strip(st: Strip, dx: int, dy: int) -> Strip:
    return Strip(st.diff.moved(dx, dy), {k: v.moved(dx, dy) for k, v in st.rails.items()},
                 {k: [r.moved(dx, dy) for r in v] for k, v in st.gate_pins.items()},
                 [(n, r.moved(dx, dy)) for n, r in st.stripes], st.bbox.moved(dx, dy))


def stack(c: Cell, x0: int, y0: int, devs: list[Dev], min_width: int = 0, vssa: str = "VSSA",
          vdda: str = "VDDA") -> Column:
    """Stack the strips of `devs` bottom-up from (x0, y0), left-aligned; returns the column with every
    terminal (rails, gate pins, taps) by net."""
    built = [_strip(d) for d in devs]
    width = max([st.bbox.w + d.x for d, (_, st) in zip(devs, built)] + [min_width])
    x1, x2 = x0, x0 + width
    col = Column(c, x1, x2, y0, y0)
    y = y0
    # p-tap under the column
    t = tap_row(c, x1, x2, y, "p", TAP_H)
    col.add_term(vssa, "m1", t)
    y += TAP_H + GAP
    since_tap = 0
    i = 0
    prev = None
    while i < len(devs):
        if devs[i].kind == "pfet":
            # a group of consecutive pfet strips in one n-well, with an n-tap on top
            j = i
            while j < len(devs) and devs[j].kind == "pfet":
                j += 1
            if since_tap > 0:                 # p-tap between n-strips and the well (LU.2 distance)
                t = tap_row(c, x1, x2, y, "p", TAP_H)
                col.add_term(vssa, "m1", t)
                y += TAP_H + GAP
            wy0 = y
            y += 200
            t = tap_row(c, x1, x2, y, "n", TAP_H)          # n-taps below and above the group (LU.3)
            col.add_term(vdda, "m1", t)
            y += TAP_H + GAP
            for k in range(i, j):
                sc, st = built[k]
                dx, dy = x1 + devs[k].x - st.bbox.x1, y - st.bbox.y1
                c.merge(sc, dx, dy)
                st = _moved_strip(st, dx, dy)
                _collect(col, st, x1, x2, c, devs[k].local)
                y = st.bbox.y2 + GAP
            t = tap_row(c, x1, x2, y, "n", TAP_H)
            col.add_term(vdda, "m1", t)
            y += TAP_H + 200
            c.add("nwell", R(x1 - 200, wy0, x2 + 200, y))
            y += 400           # n-well to n-diffusion
            t = tap_row(c, x1, x2, y, "p", TAP_H)
            col.add_term(vssa, "m1", t)
            y += TAP_H + GAP
            i = j
            since_tap = 0
            prev = None
            continue
        sc, st = built[i]
        if devs[i].same_row:
            # beside the previous strip, on the same row: its gate pins must reach spines over itself only,
            # so that the two strips' gate jogs (at the same height) never meet
            if i == 0 or prev is None:
                raise GeomError("same_row on the first strip of a column")
            row_y = prev.bbox.y1
            dx, dy = x1 + devs[i].x - st.bbox.x1, row_y - st.bbox.y1
            st2 = _moved_strip(st, dx, dy)
            if st2.bbox.x1 < prev.bbox.x2 + 400 and st2.bbox.x2 > prev.bbox.x1 - 400:
                raise GeomError("same_row strips overlap")
            c.merge(sc, dx, dy)
            _collect(col, st2, x1, x2, c, devs[i].local)
            # the left strip's gate spines stay left of its right end, the right strip's right of that
            left, right = (prev, st2) if prev.bbox.x1 < st2.bbox.x1 else (st2, prev)
            for p_, (lo, hi) in ((left, (-10 ** 9, left.bbox.x2 - 450)), (right, (left.bbox.x2 + 450, 10 ** 9))):
                for net in p_.gate_pins:
                    a, b = col.xlim.get(net, (-10 ** 9, 10 ** 9))
                    col.xlim[net] = (max(a, lo), min(b, hi))
            y = max(y, st2.bbox.y2 + GAP)
            prev = st2
            i += 1
            continue
        dx, dy = x1 + devs[i].x - st.bbox.x1, y - st.bbox.y1
        c.merge(sc, dx, dy)
        st = _moved_strip(st, dx, dy)
        _collect(col, st, x1, x2, c, devs[i].local)
        prev = st
        y = st.bbox.y2 + GAP
        since_tap += st.bbox.h
        i += 1
        if since_tap > 8000 and i < len(devs) and devs[i].kind != "pfet":
            t = tap_row(c, x1, x2, y, "p", TAP_H)
            col.add_term(vssa, "m1", t)
            y += TAP_H + GAP
            since_tap = 0
    t = tap_row(c, x1, x2, y, "p", TAP_H)
    col.add_term(vssa, "m1", t)
    y += TAP_H
    col.y2 = y
    return col


def _collect(col: Column, st: Strip, x1: int, x2: int, c: Cell, local=()):
    for net, r in st.rails.items():
        if net in local:                             # a short rail: its spine must cross it
            col.add_term(net, "m2", r)
            continue
        c.add("m2", R(x1, r.y1, x2, r.y2))          # the rail over the whole column
        col.add_term(net, "m2", R(x1, r.y1, x2, r.y2))
    for net, pins in st.gate_pins.items():
        col.add_term(net, "m1", pins[0])


def _net(sid: str) -> str:
    return sid.split("#")[0]


def route(col: Column, fixed: list[str], leave: dict[str, str] | None = None,
          extra: dict[str, list[tuple[str, Rect]]] | None = None, x_start: int | None = None) -> dict[str, Rect]:
    """Join every net's terminals with a vertical met3 spine.

    fixed: spine ids on the first tracks, left to right, each over the whole column height ('NET#k' is an
    extra spine of NET, e.g. a grounded shield; it joins every terminal of NET it crosses). The other nets
    are packed on the tracks to the right, left-edge first: a track holds several nets whose spans are
    apart. leave: net -> 'top' / 'bottom' / 'both': its spine runs on to that edge (a port).
    Returns {spine id: met3 rect}."""
    leave = leave or {}
    c = col.cell
    sp = RT.Spines(c)
    col.spines = sp
    terms = {k: list(v) for k, v in col.terms.items()}
    for k, v in (extra or {}).items():
        terms.setdefault(k, []).extend(v)
    # a net with one rail and nothing else is internal to a strip (e.g. between two series fingers)
    nets = [n for n, ts in terms.items() if not (len(ts) == 1 and ts[0][0] == "m2" and n not in leave)]
    x0 = (col.x1 + 450) if x_start is None else x_start
    track_x = lambda t: x0 + t * RT.SPINE_PITCH  # noqa: E731
    occupied: list[list[tuple[int, int]]] = []
    placed: dict[str, tuple[int, int | None, int | None]] = {}
    for t, sid in enumerate(fixed):
        occupied.append([(col.y1 - 10 ** 6, col.y2 + 10 ** 6)])
        placed[sid] = (t, col.y1, col.y2) if "#" in sid else (t, None, None)

    def span(net):
        ys = [r.cy for _, r in terms[net]]
        lv = leave.get(net)
        lo = col.y1 if lv in ("bottom", "both") else min(ys) - 245
        hi = col.y2 if lv in ("top", "both") else max(ys) + 245
        return lo, hi
    def xrange(net):
        """Where the net's spine may go: over every short rail it has (full-width rails allow any x)."""
        lo, hi = col.xlim.get(net, (-10 ** 9, 10 ** 9))
        for layer, r in terms[net]:
            if layer == "m2" and r.w < col.x2 - col.x1:
                lo, hi = max(lo, r.x1 + 185), min(hi, r.x2 - 185)
        if lo > hi:
            raise GeomError(f"net {net}: its short rails do not overlap in x")
        return lo, hi
    # nets with short rails first (they have fewest tracks to choose from), then by span
    rest = sorted((n for n in nets if n not in fixed), key=lambda n: (xrange(n)[1] - xrange(n)[0], span(n)[0]))
    for net in rest:
        lo, hi = span(net)
        xl, xh = xrange(net)
        t = len(fixed)
        while True:
            if t == len(occupied):
                occupied.append([])
            if track_x(t) > xh:
                raise GeomError(f"net {net}: no free spine track over its short rails ({xl}..{xh})")
            if xl <= track_x(t) and all(hi + 600 <= a or lo >= b + 600 for a, b in occupied[t]):
                occupied[t].append((lo, hi))
                break
            t += 1
        placed[net] = (t, None, None)
    n_tracks = len(occupied)
    need = track_x(n_tracks - 1) + 450 - col.x1
    if need > col.x2 - col.x1:
        raise TooNarrow(need)
    out = {}
    for sid, (t, ylo, yhi) in placed.items():
        sp.assign(sid, track_x(t))
        net = _net(sid)
        lv = leave.get(net) if "#" not in sid else None
        ts = terms.get(net, [])
        if "#" in sid:
            ts = [(l, r) for l, r in ts if l in ("m1", "m2") and r.x1 + 185 <= track_x(t) <= r.x2 - 185]
        out[sid] = sp.connect(sid, ts,
                              y_lo=ylo if ylo is not None else (col.y1 if lv in ("bottom", "both") else None),
                              y_hi=yhi if yhi is not None else (col.y2 if lv in ("top", "both") else None))
    col.n_tracks = n_tracks
    return out


def column(name: str, devs: list[Dev], fixed: list[str], leave: dict[str, str],
           extra=None, min_width: int = 0) -> tuple[Cell, Column, dict[str, Rect]]:
    """A cell holding one column: stacked strips and their spines, as narrow as the strips and spines allow.
    `extra` is a function (Column) -> {net: terminals} for terminals the caller adds (e.g. buses)."""
    width = min_width
    for _ in range(3):
        c = Cell(name)
        col = stack(c, 0, 0, devs, min_width=width)
        try:
            sp = route(col, fixed, leave, extra(col) if extra else None)
            return c, col, sp
        except TooNarrow as e:
            width = snap(e.need + 100)
    raise GeomError(f"{name}: could not fit the spines")
