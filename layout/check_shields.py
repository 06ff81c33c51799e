"""Layout check: every LO line of the RF-DAC is shielded over its length — read from the GDS itself.

    python -m layout.check_shields build/layout/rfdac/rfdac.gds [--top rfdac]

What it does (KLayout's netlist extraction on the metal stack li1..met5 with its vias, nets named by the
GDS labels): the LO nets are the LO inputs (labels LOP, LON) and every LO driver's outputs (labels LOPM,
LONM in each switch column). The LO routing layers are met3 (the column spines) and met4 (the LO input bus);
met1/met2 carry only the finger rails and short gate jogs inside the device strips. For every wire of an LO
net on a routing layer that is longer than MIN_LEN, both long sides must be covered by VSSA metal of the
same layer within SIDE (a shield line beside it) for at least COVER of the wire's length, or the wire must
be covered by VSSA metal on the layer above or below for that fraction of its area. It prints every wire it
checked and every one that fails; exit status 1 on a failure, 2 on bad input.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as db

# sky130 GDS layers (drawing / label)
METALS = {"li1": (67, 20), "met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20),
          "met5": (72, 20)}
VIAS = {"mcon": (67, 44), "via": (68, 44), "via2": (69, 44), "via3": (70, 44), "via4": (71, 44)}
LABELS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
STACK = [("li1", "mcon", "met1"), ("met1", "via", "met2"), ("met2", "via2", "met3"), ("met3", "via3", "met4"),
         ("met4", "via4", "met5")]
ROUTING = ("met3", "met4")
LO_NAMES = ("LOP", "LON")
LO_SUFFIXES = ("LOPM", "LONM")
GROUND = "VSSA"
SIDE = 700          # nm: a shield line within this distance of the wire's edge
COVER = 0.90        # fraction of the length that must be shielded
MIN_LEN = 3000      # nm: shorter pieces are via landings and jogs


def _is_lo(name: str) -> bool:
    return name in LO_NAMES or name.split("/")[-1] in LO_SUFFIXES


def _covered(intervals: list[tuple[int, int]], lo: int, hi: int) -> int:
    """Length of [lo, hi] covered by the union of the intervals."""
    iv = sorted((max(a, lo), min(b, hi)) for a, b in intervals if b > lo and a < hi)
    total, cur = 0, None
    for a, b in iv:
        if cur is None or a > cur[1]:
            if cur:
                total += cur[1] - cur[0]
            cur = [a, b]
        else:
            cur[1] = max(cur[1], b)
    if cur:
        total += cur[1] - cur[0]
    return total


def check(gds: Path, top: str) -> tuple[list[str], list[str]]:
    """(report lines, problems). The layout is read from `gds`; nothing from the scripts that drew it."""
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise ValueError(f"{gds}: no cell {top}")
    # flat: every label (also the LO driver outputs' inside the switch columns) names its own net
    ly.flatten(cell.cell_index(), -1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))
    l2n.include_floating_subcircuits = True
    lay = {n: l2n.make_layer(ly.layer(*gl), n) for n, gl in {**METALS, **VIAS}.items()}
    txt = {n: l2n.make_text_layer(ly.layer(*gl), f"{n}_lbl") for n, gl in LABELS.items()}
    for n, r in lay.items():
        l2n.connect(r)
    for a, v, b in STACK:
        l2n.connect(lay[a], lay[v])
        l2n.connect(lay[v], lay[b])
    for n, t in txt.items():
        l2n.connect(lay[n], t)
    l2n.extract_netlist()
    nl = l2n.netlist()
    nl.flatten()
    circ = nl.circuit_by_name(top) or next(nl.each_circuit_top_down())
    nets = {}
    for net in circ.each_net():
        nets.setdefault(net.name or "", []).append(net)
    if GROUND not in nets:
        raise ValueError(f"{gds}: no net labelled {GROUND}")
    gnd = {n: db.Region() for n in METALS}
    for net in nets[GROUND]:
        for n in METALS:
            gnd[n] += l2n.shapes_of_net(net, lay[n], True)
    for n in gnd:
        gnd[n].merge()
    report, problems = [], []
    lo_nets = [(name, net) for name, ns in nets.items() if name and _is_lo(name) for net in ns]
    if not lo_nets:
        raise ValueError(f"{gds}: no LO net found (labels {LO_NAMES} / *{LO_SUFFIXES})")
    n_wires = 0
    order = list(METALS)
    for name, net in sorted(lo_nets, key=lambda t: t[0]):
        for layer in ROUTING:
            reg = l2n.shapes_of_net(net, lay[layer], True).merged()
            for poly in reg.each():
                b = poly.bbox()
                vertical = b.height() >= b.width()
                length = b.height() if vertical else b.width()
                if length < MIN_LEN:
                    continue
                n_wires += 1
                if vertical:
                    sides = [db.Box(b.left - SIDE, b.bottom, b.left, b.top), db.Box(b.right, b.bottom, b.right + SIDE, b.top)]
                    lo, hi = b.bottom, b.top
                else:
                    sides = [db.Box(b.left, b.bottom - SIDE, b.right, b.bottom), db.Box(b.left, b.top, b.right, b.top + SIDE)]
                    lo, hi = b.left, b.right
                fr = []
                for s in sides:
                    cov = gnd[layer] & db.Region(s)
                    iv = [((p.bbox().bottom, p.bbox().top) if vertical else (p.bbox().left, p.bbox().right))
                          for p in cov.each()]
                    fr.append(_covered(iv, lo, hi) / length)
                planes = []
                for k in (-1, 1):
                    i = order.index(layer) + k
                    if 0 <= i < len(order):
                        over = gnd[order[i]] & db.Region(b)
                        planes.append(over.area() / max(b.area(), 1))
                ok = min(fr) >= COVER or max(planes + [0]) >= COVER
                where = f"({b.left / 1000:.2f}, {b.bottom / 1000:.2f})-({b.right / 1000:.2f}, {b.top / 1000:.2f}) um"
                line = (f"{'ok  ' if ok else 'FAIL'} {name:12s} {layer} {length / 1000:7.2f} um at {where}: "
                        f"sides {fr[0]:.0%}/{fr[1]:.0%}, plane {max(planes + [0]):.0%}")
                report.append(line)
                if not ok:
                    problems.append(line)
    report.insert(0, f"LO shield check of {top} ({gds.name}): {len(lo_nets)} LO nets, {n_wires} wires "
                     f"longer than {MIN_LEN / 1000:g} um on {'/'.join(ROUTING)}; a wire needs {GROUND} beside "
                     f"both sides within {SIDE / 1000:g} um over {COVER:.0%} of its length, or above/below")
    return report, problems


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="layout.check_shields", description=__doc__.splitlines()[0])
    ap.add_argument("gds", type=Path)
    ap.add_argument("--top", default="rfdac")
    ap.add_argument("--quiet", action="store_true", help="print the summary and failures only")
    a = ap.parse_args(argv)
    if not a.gds.is_file():
        print(f"error: {a.gds} not found (run 'make layout-rfdac' first)", file=sys.stderr)
        return 2
    try:
        report, problems = check(a.gds, a.top)
    except ValueError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(report[0])
    for line in (problems if a.quiet else report[1:]):
        print("  " + line)
    print(f"LO shield check: {len(report) - 1 - len(problems)} wires shielded, {len(problems)} not")
    return 1 if problems else 0


if __name__ == "__main__":
    raise SystemExit(main())
