"""Layout geometry as data, written out as Magic Tcl.

Coordinates are integer nanometres (Magic's sky130A internal grid is 5 nm; every coordinate must be a
multiple of 5). Layers are Magic's abstract sky130A types (`ndiff`, `poly`, `ndc`, `pc`, `li`, `viali`,
`m1`, `via1`, ...): Magic generates implants, wells' implied layers and contact cuts itself.

A `Cell` holds rectangles, labels (ports are labels with a port number) and placed instances of other
cells; `tcl()` writes the commands that draw it in Magic. Cells are drawn bottom-up, so a parent's Tcl
comes after its children's.
"""
from __future__ import annotations

from dataclasses import dataclass, field

GRID = 5


class GeomError(ValueError):
    pass


def snap(v: float) -> int:
    """Round to the 5 nm grid (for values computed from micrometre sizes)."""
    return int(round(v / GRID)) * GRID


def um(v: float) -> int:
    """Micrometres -> nm on the grid."""
    return snap(v * 1000.0)


@dataclass(frozen=True)
class Rect:
    x1: int
    y1: int
    x2: int
    y2: int

    def __post_init__(self):
        for v in (self.x1, self.y1, self.x2, self.y2):
            if v % GRID:
                raise GeomError(f"off-grid coordinate {v} nm in {self}")
        if self.x2 <= self.x1 or self.y2 <= self.y1:
            raise GeomError(f"empty rectangle {self}")

    @property
    def w(self) -> int:
        return self.x2 - self.x1

    @property
    def h(self) -> int:
        return self.y2 - self.y1

    @property
    def cx(self) -> int:
        return snap((self.x1 + self.x2) / 2)

    @property
    def cy(self) -> int:
        return snap((self.y1 + self.y2) / 2)

    def moved(self, dx: int, dy: int) -> "Rect":
        return Rect(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def grown(self, d: int, dy: int | None = None) -> "Rect":
        dy = d if dy is None else dy
        return Rect(self.x1 - d, self.y1 - dy, self.x2 + d, self.y2 + dy)

    def union(self, o: "Rect") -> "Rect":
        return Rect(min(self.x1, o.x1), min(self.y1, o.y1), max(self.x2, o.x2), max(self.y2, o.y2))

    def overlaps(self, o: "Rect") -> bool:
        return self.x1 < o.x2 and o.x1 < self.x2 and self.y1 < o.y2 and o.y1 < self.y2


def R(x1, y1, x2, y2) -> Rect:
    """A rectangle from any two corners (ints in nm)."""
    return Rect(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


# orientation -> (a, b, d, e) of Magic's transform (x' = a x + b y + c, y' = d x + e y + f)
ORIENT = {"N": (1, 0, 0, 1), "S": (-1, 0, 0, -1), "FN": (-1, 0, 0, 1), "FS": (1, 0, 0, -1),
          "E": (0, 1, -1, 0), "W": (0, -1, 1, 0)}
# Magic's getcell orientation words for the same transforms
_MAGIC_ORIENT = {"N": "0", "S": "180", "FN": "h", "FS": "v", "E": "90", "W": "270"}


@dataclass
class Label:
    layer: str
    rect: Rect
    text: str
    port: int | None = None       # port index (1-based) or None for a plain label
    use: str | None = None        # "power" / "ground" / "signal"
    direction: str | None = None  # "input" / "output" / "inout"


@dataclass
class Inst:
    cell: "Cell"
    name: str
    x: int
    y: int
    orient: str = "N"

    def tf(self, x: int, y: int) -> tuple[int, int]:
        a, b, d, e = ORIENT[self.orient]
        return a * x + b * y + self.x, d * x + e * y + self.y

    def rect(self, r: Rect) -> Rect:
        x1, y1 = self.tf(r.x1, r.y1)
        x2, y2 = self.tf(r.x2, r.y2)
        return R(x1, y1, x2, y2)

    def bbox(self) -> Rect:
        return self.rect(self.cell.bbox())

    def pin(self, text: str, layer: str | None = None) -> Rect:
        """The transformed rectangle of the child's label `text` (first match, optionally on `layer`)."""
        for lb in self.cell.labels:
            if lb.text == text and (layer is None or lb.layer == layer):
                return self.rect(lb.rect)
        raise GeomError(f"{self.cell.name} has no label '{text}'" + (f" on {layer}" if layer else ""))

    def pins(self, text: str) -> list[tuple[str, Rect]]:
        return [(lb.layer, self.rect(lb.rect)) for lb in self.cell.labels if lb.text == text]


@dataclass
class Cell:
    name: str
    rects: list[tuple[str, Rect]] = field(default_factory=list)
    labels: list[Label] = field(default_factory=list)
    insts: list[Inst] = field(default_factory=list)
    erase: list[tuple[str, Rect]] = field(default_factory=list)
    # a cell drawn elsewhere (a kit standard cell, or a block made by another flow such as OpenROAD):
    # Magic loads it from `source_dir` (kit cells: from the kit's own search path) and its extent is given
    bbox_fixed: Rect | None = None
    source_dir: str | None = None

    @property
    def external(self) -> bool:
        return self.bbox_fixed is not None or self.name.startswith("sky130_fd_sc_")

    # ---- drawing
    def add(self, layer: str, r: Rect) -> Rect:
        self.rects.append((layer, r))
        return r

    def box(self, layer: str, x1, y1, x2, y2) -> Rect:
        return self.add(layer, R(x1, y1, x2, y2))

    def label(self, layer: str, r: Rect, text: str, port: bool = False, use: str | None = None,
              direction: str | None = None) -> Label:
        idx = None
        if port:
            known = {lb.text: lb.port for lb in self.labels if lb.port is not None}
            idx = known.get(text, max([p for p in known.values()] or [0]) + 1)
        lb = Label(layer, r, text, idx, use, direction)
        self.labels.append(lb)
        return lb

    def place(self, cell: "Cell", name: str, x: int, y: int, orient: str = "N") -> Inst:
        if orient not in ORIENT:
            raise GeomError(f"unknown orientation {orient}")
        inst = Inst(cell, name, x, y, orient)
        self.insts.append(inst)
        return inst

    def merge(self, other: "Cell", dx: int, dy: int):
        """Copy another cell's shapes, labels and instances into this one, shifted by (dx, dy)."""
        for layer, r in other.rects:
            self.rects.append((layer, r.moved(dx, dy)))
        for lb in other.labels:
            self.labels.append(Label(lb.layer, lb.rect.moved(dx, dy), lb.text, lb.port, lb.use, lb.direction))
        for i in other.insts:
            self.insts.append(Inst(i.cell, i.name, i.x + dx, i.y + dy, i.orient))

    # ---- queries
    def bbox(self) -> Rect:
        if self.bbox_fixed is not None:
            return self.bbox_fixed
        rs = [r for _, r in self.rects] + [i.bbox() for i in self.insts]
        if not rs:
            raise GeomError(f"cell {self.name} is empty")
        b = rs[0]
        for r in rs[1:]:
            b = b.union(r)
        return b

    def shapes(self, layer: str) -> list[Rect]:
        return [r for l, r in self.rects if l == layer]

    def port_names(self) -> list[str]:
        seen = []
        for lb in sorted((l for l in self.labels if l.port is not None), key=lambda l: l.port):
            if lb.text not in seen:
                seen.append(lb.text)
        return seen

    def children(self) -> list["Cell"]:
        """Every distinct cell below this one, children before parents."""
        out: list[Cell] = []
        seen: set[str] = set()

        def walk(c: Cell):
            for i in c.insts:
                if i.cell.name not in seen:
                    walk(i.cell)
                    seen.add(i.cell.name)
                    out.append(i.cell)
        walk(self)
        return out

    # ---- output
    def tcl(self) -> str:
        f = lambda v: f"{v / 1000:.3f}um"  # noqa: E731
        out = [f"# cell {self.name}", f"load {self.name} -silent", "select top cell", "erase *", "box 0 0 0 0"]
        by_layer: dict[str, list[Rect]] = {}
        for layer, r in self.rects:
            by_layer.setdefault(layer, []).append(r)
        # paint wells and diffusions before contacts so that contacts land on what they contact
        order = sorted(by_layer, key=_paint_rank)
        for layer in order:
            for r in by_layer[layer]:
                out.append(f"box {f(r.x1)} {f(r.y1)} {f(r.x2)} {f(r.y2)}; paint {layer}")
        for layer, r in self.erase:
            out.append(f"box {f(r.x1)} {f(r.y1)} {f(r.x2)} {f(r.y2)}; erase {layer}")
        for i in self.insts:
            out.append(f"getcell {i.cell.name} {_MAGIC_ORIENT[i.orient]} child 0 0 parent {f(i.x)} {f(i.y)}")
            out.append(f"identify {i.name}")
        for lb in self.labels:
            r = lb.rect
            out.append(f"box {f(r.x1)} {f(r.y1)} {f(r.x2)} {f(r.y2)}; label {{{lb.text}}} c {lb.layer}")
            if lb.port is not None:
                extra = ""
                if lb.use:
                    extra += f"; port use {lb.use}"
                if lb.direction:
                    extra += f"; port class {lb.direction}"
                out.append(f"port make {lb.port}{extra}")
        out.append(f"save {self.name}")
        return "\n".join(out) + "\n"


_RANK = ["dnwell", "nwell", "pwell", "ndiff", "pdiff", "nfet", "pfet", "psd", "nsd", "poly", "nfetlvt",
         "xhrpoly", "ppolyres", "ndc", "pdc", "psc", "nsc", "pc", "xpc", "li", "viali", "m1", "via1", "m2",
         "via2", "m3", "via3", "m4", "via4", "m5"]


def _paint_rank(layer: str) -> int:
    return _RANK.index(layer) if layer in _RANK else len(_RANK)


def library_tcl(top: Cell) -> str:
    """Tcl that draws `top` and every cell below it (external cells are loaded, never drawn)."""
    kids = top.children()
    dirs = sorted({c.source_dir for c in kids if c.source_dir})
    parts = [f"addpath {{{d}}}" for d in dirs]
    parts += [c.tcl() for c in kids if not c.external]
    parts.append(top.tcl())
    return "\n".join(parts)
