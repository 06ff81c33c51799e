"""Guard-ring check of the comparator, from the layout itself (GDS read with KLayout's Python module).

    python -m layout.check_rings GDS [--top CELL]          exit 1 when a problem is found

`check(gds_path, top) -> list[str]` returns the problems (empty: pass) and prints what it checked. For every
placement of the comparator cell (`cmp_strongarm`, or `top` itself) it takes the transistor gates (poly over
diffusion) of that placement and, in the geometry of `top` flattened around it (so a parent's shapes count),
asks:

  1. deep n-well:  one deep n-well polygon covers every gate;
  2. n-well ring:  an n-well polygon with a hole, whose hole holds every gate, that straddles the deep n-well's
                   edge all round (its outer edge outside the deep n-well, its hole inside it), with a closed
                   n+ tap ring in it and contacts on the tap;
  3. p+ rings:     a closed p+ tap ring on the substrate outside the n-well ring (its hole holds the n-well
                   ring), and a closed p+ tap ring on the isolated p-well inside the deep n-well whose hole holds
                   every NMOS gate; each with contacts, and with a closed met1 ring over it.

"Closed" is topological: the merged tap (or well, or metal) shape has a hole, and the hole contains what it
must enclose. Nothing here reads the script that drew the layout.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as db

CMP_CELL = "cmp_strongarm"
# sky130 GDS layers (layer, datatype)
L = {"nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
     "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "nsdm": (93, 44), "psdm": (94, 20)}
MARGIN_UM = 20.0      # how far around a comparator placement the parent's geometry is taken


def _rings(reg: db.Region) -> list[db.Region]:
    """Merged polygons of `reg` that have at least one hole, each as its own region."""
    out = []
    for p in reg.merged().each():
        if p.holes() > 0:
            out.append(db.Region(p))
    return out


def _inside(what: db.Region, ring: db.Region) -> bool:
    """Is every shape of `what` inside the holes of `ring`?"""
    return (what - ring.holes()).is_empty()


def _placements(ly: db.Layout, top: db.Cell) -> list[db.ICplxTrans]:
    if top.name == CMP_CELL:
        return [db.ICplxTrans()]
    idx = ly.cell_by_name(CMP_CELL) if ly.has_cell(CMP_CELL) else None
    if idx is None:
        return []
    out = []
    it = top.begin_instances_rec()
    while not it.at_end():
        if it.inst_cell().cell_index() == idx:
            out.append(it.trans() * it.inst_trans())
        it.next()
    return out


def check(gds_path, top: str, verbose: bool = True) -> list[str]:
    say = print if verbose else (lambda *a, **k: None)
    ly = db.Layout()
    ly.read(str(gds_path))
    if not ly.has_cell(top):
        return [f"{gds_path}: no cell '{top}'"]
    tc = ly.cell(top)
    places = _placements(ly, tc)
    if not places:
        return [f"{top}: no placement of {CMP_CELL} found"]
    lay = {k: ly.find_layer(*v) for k, v in L.items()}
    cmpc = ly.cell(CMP_CELL)

    def cell_reg(cell, key):
        li = lay[key]
        return db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))

    problems: list[str] = []
    g_local = cell_reg(cmpc, "poly") & cell_reg(cmpc, "diff")
    say(f"check_rings: {gds_path} top {top}: {len(places)} placement(s) of {CMP_CELL}, "
        f"{g_local.count()} gate shapes in the cell")
    if g_local.is_empty():
        return [f"{CMP_CELL}: no transistor gates found (poly over diffusion)"]
    top_reg = {k: cell_reg(tc, k) for k in L}
    for n, t in enumerate(places):
        tag = f"{top}/{CMP_CELL}#{n}"
        gates = g_local.transformed(t)
        box = gates.bbox().enlarged(int(round(MARGIN_UM / ly.dbu)))
        win = db.Region(box)
        R = {k: (v & win) for k, v in top_reg.items()}
        nw, dnw = R["nwell"].merged(), R["dnwell"].merged()
        ptap = (R["tap"] & R["psdm"]).merged()
        ntap = (R["tap"] & R["nsdm"]).merged()
        licon, met1 = R["licon"], R["met1"]
        nmos = gates - nw
        say(f"  {tag}: {gates.count()} gates ({nmos.count()} NMOS), window {box}")
        # 1. deep n-well over every gate
        dn_cover = [db.Region(p) for p in dnw.each() if (gates - db.Region(p)).is_empty()]
        if not dn_cover:
            problems.append(f"{tag}: no deep n-well polygon covers every gate "
                            f"({(gates - dnw).count()} gate shapes outside deep n-well)")
            dn = None
        else:
            dn = dn_cover[0]
            say(f"    deep n-well: covers all gates, bbox {dn.bbox()}")
        # 2. n-well ring at the deep n-well edge
        nw_ring = None
        for r in _rings(nw):
            if not _inside(gates, r):
                continue
            ok_edge = dn is not None and (dn - r.hulls()).is_empty() and (r.holes() - dn).is_empty()
            if ok_edge:
                nw_ring = r
                break
            say(f"    n-well ring candidate {r.bbox()} encloses the gates but does not straddle the deep n-well edge")
        if nw_ring is None:
            problems.append(f"{tag}: no closed n-well ring around the devices straddling the deep n-well edge")
        else:
            tr = [r for r in _rings(ntap & nw_ring) if _inside(gates, r)]
            if not tr:
                problems.append(f"{tag}: the n-well ring has no closed n+ tap ring")
            elif (licon & tr[0]).is_empty():
                problems.append(f"{tag}: the n-well ring's n+ tap has no contacts")
            else:
                say(f"    n-well ring: closed, bbox {nw_ring.bbox()}, straddles the deep n-well edge; n+ tap ring "
                    f"closed with {(licon & tr[0]).count()} contact shapes")
        # 3a. p+ substrate ring outside the n-well ring
        what = nw_ring.hulls() if nw_ring is not None else gates
        outer = [r for r in _rings(ptap) if _inside(what, r) and (dn is None or (r & dn).is_empty())]
        if not outer:
            problems.append(f"{tag}: no closed p+ substrate ring around the n-well ring / deep n-well")
        else:
            r = outer[0]
            m = [m for m in _rings(met1 & r.sized(50)) if _inside(gates, m)]
            if (licon & r).is_empty():
                problems.append(f"{tag}: the p+ substrate ring has no contacts")
            elif not m:
                problems.append(f"{tag}: the p+ substrate ring has no closed met1 over it")
            else:
                say(f"    p+ substrate ring: closed, bbox {r.bbox()}, {(licon & r).count()} contact shapes, "
                    f"closed met1")
        # 3b. p+ ring on the isolated p-well inside the deep n-well
        inner = [r for r in _rings(ptap) if dn is not None and (r - dn).is_empty() and _inside(nmos, r)]
        if not inner:
            problems.append(f"{tag}: no closed p+ tap ring on the isolated p-well around the NMOS devices")
        else:
            r = inner[0]
            m = [m for m in _rings(met1 & r.sized(50)) if _inside(nmos, m)]
            if (licon & r).is_empty():
                problems.append(f"{tag}: the p-well tap ring has no contacts")
            elif not m:
                problems.append(f"{tag}: the p-well tap ring has no closed met1 over it")
            else:
                say(f"    p+ p-well ring: closed, inside the deep n-well, bbox {r.bbox()}, "
                    f"{(licon & r).count()} contact shapes, closed met1")
    for p in problems:
        say(f"  PROBLEM: {p}")
    say(f"check_rings: {'FAIL' if problems else 'pass'} ({len(problems)} problem(s))")
    return problems


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="layout.check_rings", description=__doc__.splitlines()[0])
    ap.add_argument("gds", type=Path)
    ap.add_argument("--top", default=None, help="top cell (default: the GDS file's name)")
    a = ap.parse_args(argv)
    if not a.gds.is_file():
        print(f"error: {a.gds} not found", file=sys.stderr)
        return 2
    return 1 if check(a.gds, a.top or a.gds.stem) else 0


if __name__ == "__main__":
    raise SystemExit(main())
