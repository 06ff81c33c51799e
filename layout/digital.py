"""rfdac_digital: the RF-DAC's registers, sign gates and Yosys thermometer decoder, placed and routed by
OpenROAD on the kit's sky130_fd_sc_hd cells, imported into Magic and put in a deep n-well (issue 6).

    python -m layout.build --block rfdac_digital        (or: make layout-digital)

Flow, all from the schematic (build/netlist/rfdac_lvs.spice, written by `make netlist`):
1. `netlist_cells()` flattens the schematic's `rfdac_digital` (with `rfdac_dec` inlined) into kit-cell
   instances; `verilog()` writes them as a gate-level Verilog netlist with each cell's pins named from the
   kit's own SPICE `.subckt` line (positional SPICE nets -> named Verilog pins). Power pins (VGND/VNB ->
   VSSD, VPWR/VPB -> VDDD) are checked and left to OpenROAD's global connections.
2. OpenROAD (`layout/digital_pnr.tcl`) floorplans, places the pins (outputs on the top edge in the order of
   `TOP_PINS`, inputs on the bottom edge, met2), inserts tap cells, builds the power grid (met1 rails, met4
   straps to the block edges), places, fills (fill cells only), routes globally and in detail, and writes the
   DEF. It never resizes, buffers or clones: the instance list of the DEF is checked against the schematic.
3. Magic reads the kit's tech LEF and the DEF with the kit's real .mag standard cells (loaded from the
   kit's library path, never copied), and adds the deep n-well: dnwell under the block, an n-well ring over
   its edge with an n-tap + li ring tied to VDDD through met1 to the VDDD rails; the p-well inside is the
   VSSD net (tap cells). Port labels are made in the order of the schematic's `.subckt` line.

The returned Cell is external (bbox_fixed = the block outline, origin at its lower-left, source_dir =
build/layout/rfdac_digital); its labels are the port rectangles (layer, rect) read back from the DEF.
"""
from __future__ import annotations

import math

import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from slate import pdk
from slate.fsutil import write_json_atomic, write_text_atomic
from slate.netlist import NETLIST_DIR
from slate.paths import BUILD, pdk_root

from . import magic as M
from .geom import Cell, Rect, um

TOP = "rfdac_digital"
AREA_ROW = None
FAULTS: dict = {}

HERE = Path(__file__).resolve().parent
PNR_TCL = HERE / "digital_pnr.tcl"
OUT = BUILD / "layout" / TOP
LIB = "sky130_fd_sc_hd"
POWER = {"VGND": "VSSD", "VNB": "VSSD", "VPWR": "VDDD", "VPB": "VDDD"}
SUPPLIES = ("VDDD", "VSSD")
INPUTS = ["CLK"] + [f"D{i}" for i in range(8)] + ["SIGN", "CALEN"] + [f"CALSEL{i}" for i in range(4)]
TAP_CELL = f"{LIB}__tapvpwrvgnd_1"
FILL_CELLS = [f"{LIB}__fill_{n}" for n in (8, 4, 2, 1)]   # no devices (decap cells would add transistors)

# ---- floorplan (um); every figure is a design choice, the results are read back from the DEF
DIE_W = 260.0
CORE_MARGIN_X = 10.58     # die edge -> first site (23 sites of 0.46 um)
CORE_MARGIN_Y = 10.88     # die edge -> first row (4 rows of 2.72 um)
ROWS = 5                  # rows of 2.72 um (utilisation in pnr.json)
PIN_PITCH = 1.84          # top-edge outputs: 4 met2 tracks (0.46 um)
IN_PITCH = 9.66           # bottom-edge inputs: 21 met2 tracks
PIN_W, PIN_H = 0.28, 1.0  # met2 pin rectangle at the die edge
STRAP_PITCH, STRAP_W, STRAP_OFFSET = 40.0, 1.6, 12.0   # met4 VDDD/VSSD straps, die edge to die edge
# deep n-well and its n-well ring (distances from the die edge)
RING_OUT = 2.0            # n-well ring outer edge
DNW_EDGE = 2.5            # dnwell edge (ring overlaps it 0.5 outside, 2.5 inside: nwell.5a/nwell.6)
RING_IN = 5.0             # n-well ring inner edge
NTAP = (3.0, 4.2)         # n-tap (nsubdiff contact) band inside the ring, covered by li


def top_pins() -> list[str]:
    """The 122 outputs, left to right along the top edge (the switch columns' order)."""
    pins = []
    for i in range(4):
        pins += [f"SELP{i}", f"SELPB{i}", f"SELN{i}", f"SELNB{i}"]
    pins.append("LOEN15")
    for i in range(4, 19):
        k = i - 4
        pins += [f"SELP{i}", f"SELPB{i}", f"SELN{i}", f"SELNB{i}", f"CAL{k}", f"CALB{k}", f"LOEN{k}"]
    return pins


TOP_PINS = top_pins()


class DigitalError(RuntimeError):
    pass


# ---------------------------------------------------------------------------------------------------------
# 1. schematic -> gate-level Verilog
# ---------------------------------------------------------------------------------------------------------
def _spice_lines(text: str) -> list[str]:
    """Logical SPICE lines: continuations joined, comments and blank lines dropped."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise DigitalError("continuation line before any line")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


@dataclass
class Subckt:
    name: str
    ports: list[str]
    insts: list[tuple[str, list[str], str]]   # (instance, nets, model)


def parse_subckts(text: str) -> dict[str, Subckt]:
    subs: dict[str, Subckt] = {}
    cur: Subckt | None = None
    for line in _spice_lines(text):
        tok = line.split()
        key = tok[0].lower()
        if key == ".subckt":
            cur = Subckt(tok[1], [t for t in tok[2:] if "=" not in t], [])
            subs[cur.name] = cur
        elif key == ".ends":
            cur = None
        elif cur is not None and key[0] == "x":
            args = [t for t in tok[1:] if "=" not in t]
            cur.insts.append((tok[0], args[:-1], args[-1]))
        elif cur is not None and not key.startswith("."):
            raise DigitalError(f"{cur.name}: element '{tok[0]}' is not a subcircuit instance")
    return subs


def kit_pin_orders() -> dict[str, list[str]]:
    """Pin order of every sky130_fd_sc_hd cell, from the kit's SPICE .subckt lines."""
    orders = {}
    for line in _spice_lines(pdk.stdcell_spice().read_text()):
        tok = line.split()
        if tok[0].lower() == ".subckt" and tok[1].startswith(f"{LIB}__"):
            orders[tok[1]] = [t for t in tok[2:] if "=" not in t]
    return orders


def liberty_pins(lib: Path, cells: set[str]) -> dict[str, dict[str, str]]:
    """{cell: {pin: direction}} for `cells`, from the kit's Liberty (signal pins only)."""
    text = lib.read_text()
    out: dict[str, dict[str, str]] = {}
    for m in re.finditer(r'\n\s*cell\s*\(\s*"?([\w]+)"?\s*\)\s*\{', text):
        name = m.group(1)
        if name not in cells:
            continue
        depth, i = 1, m.end()
        while depth:                                 # the cell's body: match braces
            c = text[i]
            depth += (c == "{") - (c == "}")
            i += 1
        body = text[m.end():i]
        pins = {}
        for pm in re.finditer(r'\bpin\s*\(\s*"?(\w+)"?\s*\)\s*\{', body):
            d = re.search(r'direction\s*:\s*"?(\w+)"?', body[pm.end():pm.end() + 4000])
            pins[pm.group(1)] = d.group(1) if d else "?"
        out[name] = pins
    return out


@dataclass
class Gate:
    name: str
    cell: str
    conns: dict[str, str]          # signal pin -> net


def netlist_cells(spice: Path | None = None) -> tuple[list[str], list[Gate]]:
    """(ports of rfdac_digital, flat kit-cell instances), own subcircuits inlined with prefixed names."""
    spice = spice or NETLIST_DIR / "rfdac_lvs.spice"
    if not spice.is_file():
        raise SystemExit(f"error: {spice} missing; run 'make netlist' first")
    subs = parse_subckts(spice.read_text())
    if TOP not in subs:
        raise DigitalError(f"{spice} has no .subckt {TOP}")
    orders = kit_pin_orders()
    gates: list[Gate] = []

    def walk(sub: Subckt, netmap: dict[str, str], prefix: str):
        for inst, nets, model in sub.insts:
            nets = [netmap.get(n, prefix + n) for n in nets]
            if model in subs:
                child = subs[model]
                if len(child.ports) != len(nets):
                    raise DigitalError(f"{inst}: {len(nets)} nets for {model}'s {len(child.ports)} ports")
                walk(child, dict(zip(child.ports, nets)), prefix + inst.lower().lstrip("x") + "_")
            elif model in orders:
                pins = orders[model]
                if len(pins) != len(nets):
                    raise DigitalError(f"{inst}: {len(nets)} nets for {model}'s {len(pins)} pins")
                conns = {}
                for p, n in zip(pins, nets):
                    if p in POWER:
                        if n != POWER[p]:
                            raise DigitalError(f"{prefix}{inst}.{p} on {n}, expected {POWER[p]}")
                    else:
                        conns[p] = n
                gates.append(Gate(prefix + inst, model, conns))
            else:
                raise DigitalError(f"{inst}: model {model} is neither a kit cell nor a subcircuit")

    top = subs[TOP]
    walk(top, {p: p for p in top.ports}, "")
    return top.ports, gates


def write_lvs_schematic(spice: Path | None = None) -> Path:
    """build/netlist/rfdac_digital_lvs.spice, which layout.build compares against: the `rfdac_digital` and
    `rfdac_dec` subcircuits cut verbatim from the schematic's LVS netlist (rfdac_digital is part of rfdac.sch
    and has no netlist of its own)."""
    spice = spice or NETLIST_DIR / "rfdac_lvs.spice"
    text = spice.read_text()
    blocks = []
    for name in ("rfdac_dec", TOP):
        m = re.search(rf"^\.subckt {name}\s.*?^\.ends\b.*?$", text, re.S | re.M | re.I)
        if not m:
            raise DigitalError(f"{spice} has no .subckt {name}")
        blocks.append(m.group(0))
    head = f"* {TOP} cut from {spice} by layout/digital.py (generated; do not edit)\n"
    return write_text_atomic(NETLIST_DIR / f"{TOP}_lvs.spice", head + "\n".join(blocks) + "\n.end\n")


def _vid(name: str) -> str:
    return name if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name) else f"\\{name} "


def verilog(ports: list[str], gates: list[Gate]) -> str:
    """Gate-level Verilog of the flat netlist (power pins left to OpenROAD's global connections)."""
    lib = liberty_pins(kit_liberty(), {g.cell for g in gates})
    outs = set()
    for g in gates:
        dirs = lib.get(g.cell)
        if dirs is None:
            raise DigitalError(f"{g.cell} not in the kit's Liberty")
        if set(dirs) != set(g.conns):
            raise DigitalError(f"{g.name}: pins {sorted(g.conns)} != Liberty {sorted(dirs)} of {g.cell}")
        outs |= {n for p, n in g.conns.items() if dirs[p] == "output"}
    sig = [p for p in ports if p not in SUPPLIES]
    nets = sorted({n for g in gates for n in g.conns.values()} - set(sig))
    lines = [f"// generated by layout/digital.py from {NETLIST_DIR / 'rfdac_lvs.spice'}; do not edit",
             f"module {TOP} ({', '.join(_vid(p) for p in sig)});"]
    for p in sig:
        if p in outs:
            lines.append(f"  output {_vid(p)};")
        else:
            lines.append(f"  input {_vid(p)};")
    for n in nets:
        lines.append(f"  wire {_vid(n)};")
    for g in gates:
        pins = ", ".join(f".{p}({_vid(n)})" for p, n in g.conns.items())
        lines.append(f"  {g.cell} {_vid(g.name)} ({pins});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------------------------------------
# 2. OpenROAD
# ---------------------------------------------------------------------------------------------------------
def kit_liberty() -> Path:
    return pdk_root() / "libs.ref" / LIB / "lib" / f"{LIB}__tt_025C_1v80.lib"


def kit_lef() -> tuple[Path, Path]:
    ref = pdk_root() / "libs.ref" / LIB
    return ref / "techlef" / f"{LIB}__nom.tlef", ref / "lef" / f"{LIB}.lef"


def _tcl_list(items) -> str:
    return "{" + " ".join(str(i) for i in items) + "}"


def _pin_xs(n: int, pitch: float, width: float) -> list[float]:
    """Centres of n pins at `pitch`, centred on the die, on the met2 track grid (0.23 + k 0.46)."""
    span = (n - 1) * pitch
    x0 = (width - span) / 2
    x0 = 0.23 + round((x0 - 0.23) / 0.46) * 0.46
    return [round(x0 + i * pitch, 3) for i in range(n)]


PIN_LEFT = 2.0            # leftmost output pin, from the core area's left edge


def pin_plan() -> tuple[list[float], float]:
    """Top-edge pin x (um) for TOP_PINS and the x at which rfdac_core must sit in the same frame: each output
    as close as it can be to its input's foot at the analog core's bottom edge (rfdac_core's ports there), in
    TOP_PINS order at PIN_PITCH at least, on the met2 track grid. The channel between the blocks then has short
    nets, and few tracks."""
    from . import core
    feet = {lb.text: lb.rect.cx / 1000 for lb in core.build().labels if lb.port is not None and lb.text in TOP_PINS}
    missing = [p for p in TOP_PINS if p not in feet]
    if missing:
        raise DigitalError(f"rfdac_core has no foot for {missing[:4]}")
    core_x = CORE_MARGIN_X + PIN_LEFT - min(feet.values())
    xs, prev = [], -1e9
    for p in TOP_PINS:
        x = max(feet[p] + core_x, prev + PIN_PITCH)
        x = 0.23 + math.ceil(round((x - 0.23) / 0.46, 6)) * 0.46
        xs.append(round(x, 3))
        prev = x
    return xs, core_x


def floorplan() -> dict:
    top_x, core_x = pin_plan()
    die_w = max(DIE_W, 0.46 * math.ceil((top_x[-1] + PIN_LEFT + CORE_MARGIN_X) / 0.46))
    die_h = round(2 * CORE_MARGIN_Y + ROWS * 2.72, 3)
    core = (CORE_MARGIN_X, CORE_MARGIN_Y, round(die_w - CORE_MARGIN_X, 3), round(CORE_MARGIN_Y + ROWS * 2.72, 3))
    return {"die": (0.0, 0.0, round(die_w, 3), die_h), "core": core, "top_x": top_x, "core_x_um": core_x,
            "bot_x": _pin_xs(len(INPUTS), IN_PITCH, die_w)}


def run_openroad(vfile: Path, folder: Path, fp: dict) -> Path:
    if shutil.which("openroad") is None:
        raise SystemExit("error: required tool 'openroad' not found on PATH")
    tlef, lef = kit_lef()
    die, core = fp["die"], fp["core"]
    pins = []
    for name, x in zip(TOP_PINS, fp["top_x"]):
        pins += [name, x, round(die[3] - PIN_H / 2, 3)]
    for name, x in zip(INPUTS, fp["bot_x"]):
        pins += [name, x, PIN_H / 2]
    params = {
        "TLEF": tlef, "LEF": lef, "LIB": kit_liberty(), "VERILOG": vfile, "TOP": TOP,
        "DIE": _tcl_list(die), "CORE": _tcl_list(core), "PINS": _tcl_list(pins),
        "PIN_SIZE": _tcl_list((PIN_W, PIN_H)), "TAP_CELL": TAP_CELL, "FILL_CELLS": _tcl_list(FILL_CELLS),
        "STRAP": _tcl_list((STRAP_W, STRAP_PITCH, STRAP_OFFSET)),
        "DEF_OUT": folder / f"{TOP}.def", "THREADS": 1,   # one thread: jobs run side by side
    }
    head = "".join(f"set {k} {v}\n" if str(v).startswith("{") else f"set {k} {{{v}}}\n"
                   for k, v in params.items())
    script = folder / "pnr_params.tcl"
    write_text_atomic(script, head + f"source {{{PNR_TCL}}}\n")
    log = folder / "openroad.log"
    with open(log, "w") as fh:
        p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(params["THREADS"]),
                            str(script)], cwd=folder, stdout=fh, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errs = [l for l in text.splitlines() if re.match(r"\[ERROR|Error:", l)]
    if p.returncode != 0 or errs:
        raise M.LayoutError(f"openroad: {errs[0] if errs else 'exit ' + str(p.returncode)} (see {log})")
    return folder / f"{TOP}.def"


# ---- DEF reading (what OpenROAD made: components, pins, rails)
def def_units(text: str) -> int:
    return int(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))


def def_section(text: str, name: str) -> str:
    m = re.search(rf"^{name} \d+ ;(.*?)^END {name}", text, re.S | re.M)
    return m.group(1) if m else ""


def def_components(text: str) -> dict[str, str]:
    return {m.group(1): m.group(2) for m in
            re.finditer(r"^\s*-\s+(\S+)\s+(\S+)", def_section(text, "COMPONENTS"), re.M)}


def def_pins(text: str) -> dict[str, tuple[str, Rect]]:
    """{pin: (layer, rect in nm)} from the DEF PINS section (one rectangle per pin)."""
    dbu = def_units(text)
    out = {}
    for blk in def_section(text, "PINS").split(";\n"):
        m = re.search(r"-\s+(\S+)\s+\+\s+NET", blk)
        if not m:
            continue
        lay = re.search(r"\+\s+LAYER\s+(\S+)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)", blk)
        pl = re.search(r"\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)", blk)
        if not (lay and pl):
            raise DigitalError(f"pin {m.group(1)} without a layer rectangle and placement")
        if pl.group(3) != "N":
            raise DigitalError(f"pin {m.group(1)} in orientation {pl.group(3)}")
        x, y = int(pl.group(1)), int(pl.group(2))
        x1, y1, x2, y2 = (int(lay.group(i)) for i in range(2, 6))
        nm = 1000 // dbu
        out[m.group(1)] = (lay.group(1), Rect((x + x1) * nm, (y + y1) * nm, (x + x2) * nm, (y + y2) * nm))
    return out


def def_special(text: str, net: str) -> list[tuple[str, int, Rect]]:
    """Straight wires of special net `net`: (layer, width, rect in nm) for each '( x y ) ( x y )' segment."""
    dbu = def_units(text)
    nm = 1000 // dbu
    sec = def_section(text, "SPECIALNETS")
    m = re.search(rf"^\s*-\s+{net}\b(.*?);\s*$", sec, re.S | re.M)
    out = []
    if not m:
        return out
    for seg in re.finditer(r"(?:ROUTED|NEW)\s+(\w+)\s+(\d+)(?:\s+\+\s+SHAPE\s+\w+)?\s+"
                           r"\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+\(\s*(\S+)\s+(\S+)\s*\)", m.group(1)):
        lay, w = seg.group(1), int(seg.group(2))
        x1, y1 = int(seg.group(3)), int(seg.group(4))
        x2 = x1 if seg.group(5) == "*" else int(seg.group(5))
        y2 = y1 if seg.group(6) == "*" else int(seg.group(6))
        h = w // 2
        if y1 == y2:
            r = Rect(min(x1, x2) * nm, (y1 - h) * nm, max(x1, x2) * nm, (y1 + h) * nm)
        elif x1 == x2:
            r = Rect((x1 - h) * nm, min(y1, y2) * nm, (x1 + h) * nm, max(y1, y2) * nm)
        else:
            continue
        out.append((lay, w * nm, r))
    return out


# ---------------------------------------------------------------------------------------------------------
# 3. Magic: DEF import with the kit's .mag cells, deep n-well, ports
# ---------------------------------------------------------------------------------------------------------
def _f(v: int) -> str:
    return f"{v / 1000:.3f}um"


def _box(r: Rect) -> str:
    return f"box {_f(r.x1)} {_f(r.y1)} {_f(r.x2)} {_f(r.y2)}"


MAGIC_LAYER = {"met1": "metal1", "met2": "metal2", "met3": "metal3", "met4": "metal4", "met5": "metal5"}


def well_shapes(die: Rect, vdd_rails: list[Rect]) -> list[tuple[str, Rect]]:
    """Deep n-well, n-well ring with n-tap + li, and met1 ties from the ring to the VDDD rails' ends."""
    W, H = die.w, die.h
    ro, de, ri = um(RING_OUT), um(DNW_EDGE), um(RING_IN)
    t1, t2 = um(NTAP[0]), um(NTAP[1])
    shapes: list[tuple[str, Rect]] = [("dnwell", Rect(de, de, W - de, H - de))]

    def ring(layer, a, b):           # a closed ring between distances a (outer) and b (inner) from the edge
        shapes.extend([(layer, Rect(a, a, W - a, b)), (layer, Rect(a, H - b, W - a, H - a)),
                       (layer, Rect(a, b, b, H - b)), (layer, Rect(W - b, b, W - a, H - b))])
    ring("nwell", ro, ri)
    ring("nsubdiff", t1 - 150, t2 + 150)       # n-tap diffusion encloses its contacts by 0.15 (licon.7)
    ring("nsubdiffcont", t1, t2)
    ring("locali", t1 - 80, t2 + 80)
    cw = 300                         # mcon area: met1 (the rail's 0.48 um) encloses it by 0.09 (met1.4)
    for r in vdd_rails:              # a met1 bar from the rail's end to the ring, with mcons on the li ring
        ymid = r.cy
        y1, y2 = ymid - r.h // 2, ymid + r.h // 2
        shapes.append(("metal1", Rect(t1, y1, r.x1 + 200, y2)))
        shapes.append(("metal1", Rect(r.x2 - 200, y1, W - t1, y2)))
        for x in (t1 + 150, W - t2 + 150, t1 + 750, W - t2 + 750):
            shapes.append(("viali", Rect(x, ymid - cw // 2, x + cw, ymid + cw // 2)))
    return shapes


def magic_import(def_file: Path, folder: Path, cells: set[str], die: Rect, shapes, labels) -> str:
    tlef, _ = kit_lef()
    lines = ["drc off", "snap internal", "crashbackups stop",
             f"lef read {{{tlef}}}"]
    # the kit's layout views (.mag, from the magicrc's library path), loaded before the DEF refers to them
    for c in sorted(cells):
        lines.append(f"load {c} -silent")
    lines += [f"load {TOP} -silent", "select top cell", "erase *",
              f"def read {{{def_file}}}", f"load {TOP}", "select top cell",
              # the DEF's pins came in as labels/ports in the DEF's order: made again below in the
              # schematic's order (the pin metal stays)
              f"{_box(die)}; erase labels"]
    for layer, r in shapes:
        lines.append(f"{_box(r)}; paint {layer}")
    for lb in labels:
        lines.append(f"{_box(lb.rect)}; label {{{lb.text}}} c {lb.layer}")
        extra = f"; port use {lb.use}" if lb.use else ""
        extra += f"; port class {lb.direction}" if lb.direction else ""
        lines.append(f"port make {lb.port}{extra}")
    lines += [f"property FIXED_BBOX {{0 0 {die.x2 // 5} {die.y2 // 5}}}",
              f"save {TOP}", f"gds write {TOP}.gds"]
    return "\n".join(lines) + "\n"


def build(folder: Path | None = None) -> Cell:
    folder = Path(folder) if folder else OUT
    folder.mkdir(parents=True, exist_ok=True)
    for f in list(folder.glob("*.mag")) + list(folder.glob("*.def")) + list(folder.glob("*.gds")):
        f.unlink()
    times = {}
    t0 = time.time()
    ports, gates = netlist_cells()
    write_lvs_schematic()
    vfile = write_text_atomic(folder / f"{TOP}.v", verilog(ports, gates))
    fp = floorplan()
    def_file = run_openroad(vfile, folder, fp)
    times["openroad_s"] = round(time.time() - t0, 1)
    text = def_file.read_text()

    # the netlist is what the schematic is: same instances, same cells; only tap and fill cells added
    comps = def_components(text)
    added = {n: c for n, c in comps.items() if c == TAP_CELL or c in FILL_CELLS}
    rest = {n: c for n, c in comps.items() if n not in added}
    want = {g.name: g.cell for g in gates}
    if rest != want:
        extra = sorted(set(rest.items()) - set(want.items()))[:5]
        missing = sorted(set(want.items()) - set(rest.items()))[:5]
        raise DigitalError(f"placed netlist differs from the schematic: extra {extra}, missing {missing}")

    cell, rails = block_cell(text, ports, folder)
    die = cell.bbox_fixed
    shapes = well_shapes(die, rails)
    script = magic_import(def_file, folder, {g.cell for g in gates} | set(added.values()), die, shapes,
                          cell.labels)
    t1 = time.time()
    M.run_magic(script, folder, f"import_{TOP}")
    times["magic_import_s"] = round(time.time() - t1, 1)
    if not (folder / f"{TOP}.mag").is_file():
        raise DigitalError(f"Magic wrote no {TOP}.mag")
    counts: dict[str, int] = {}
    for c in comps.values():
        counts[c] = counts.get(c, 0) + 1
    write_json_atomic(folder / "pnr.json", {
        "die_um": list(fp["die"]), "core_um": list(fp["core"]), "cells_schematic": len(gates),
        "cells_tap": sum(1 for c in comps.values() if c == TAP_CELL),
        "cells_fill": sum(1 for c in comps.values() if c in FILL_CELLS),
        "cell_counts": dict(sorted(counts.items())), "times": times,
        "utilisation": _utilisation(gates, fp), "top_pins": TOP_PINS, "core_x_um": fp["core_x_um"],
    })
    return cell


def def_die(text: str) -> Rect:
    m = re.search(r"DIEAREA\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)", text)
    nm = 1000 // def_units(text)
    return Rect(*(int(m.group(i)) * nm for i in range(1, 5)))


def block_cell(text: str, ports: list[str], folder: Path) -> tuple[Cell, list[Rect]]:
    """The external Cell of the block from its DEF: outline, and a port label for every pin of the schematic
    (in the .subckt order) at its layer and rectangle; also the VDDD met1 rails (for the n-well ring ties)."""
    die = def_die(text)
    if (die.x1, die.y1) != (0, 0):
        raise DigitalError(f"die {die} does not start at the origin")
    pins = {k: v for k, v in def_pins(text).items() if k not in SUPPLIES}
    if set(pins) != set(ports) - set(SUPPLIES):
        raise DigitalError(f"DEF pins {sorted(set(pins) ^ (set(ports) - set(SUPPLIES)))[:5]} differ from the ports")
    _check_pin_sides(pins, die)
    vdd = def_special(text, "VDDD")
    vss = def_special(text, "VSSD")
    rails = [r for lay, w, r in vdd if lay == "met1" and r.w > r.h]
    straps = {"VDDD": [r for lay, w, r in vdd if lay == "met4" and r.h > r.w],
              "VSSD": [r for lay, w, r in vss if lay == "met4" and r.h > r.w]}
    if not rails or not straps["VDDD"] or not straps["VSSD"]:
        raise DigitalError("power grid missing in the DEF (met1 rails / met4 straps)")
    cell = Cell(TOP, bbox_fixed=die, source_dir=str(folder))
    for p in ports:
        if p in SUPPLIES:
            for r in sorted(straps[p], key=lambda r: r.x1):
                if r.y1 > die.y1 or r.y2 < die.y2:
                    raise DigitalError(f"{p} strap {r} does not reach both block edges")
                # the label box sits above the input pins' labels (Magic's `port make` takes one label)
                cell.label("metal4", Rect(r.x1, r.y1 + um(2), r.x2, r.y1 + um(4)), p, port=True,
                           use="power" if p == "VDDD" else "ground", direction="inout")
        else:
            layer, r = pins[p]
            cell.label(MAGIC_LAYER[layer], r, p, port=True,
                       direction="input" if p in INPUTS else "output")
    return cell, rails


def load_cell(folder: Path | None = None) -> Cell:
    """The Cell that build() returns, rebuilt from an existing build's DEF (no tool is run)."""
    folder = Path(folder) if folder else OUT
    if not (folder / f"{TOP}.mag").is_file():
        raise SystemExit(f"error: no {TOP}.mag in {folder}; run 'make layout-digital' first")
    ports, _ = netlist_cells()
    return block_cell((folder / f"{TOP}.def").read_text(), ports, folder)[0]


def _check_pin_sides(pins: dict[str, tuple[str, Rect]], die: Rect):
    """Outputs on the top edge in the order of TOP_PINS, inputs on the bottom edge, all touching the edge."""
    top = sorted((r.cx, n) for n, (l, r) in pins.items() if r.y2 == die.y2)
    bot = sorted((r.cx, n) for n, (l, r) in pins.items() if r.y1 == die.y1)
    if [n for _, n in top] != TOP_PINS:
        raise DigitalError("top-edge pins are not in the order of TOP_PINS")
    if sorted(n for _, n in bot) != sorted(INPUTS):
        raise DigitalError(f"bottom-edge pins {[n for _, n in bot]} are not the inputs")


def substrate_check(folder: Path | None = None, strip_dnwell: bool = False) -> dict:
    """Place the block in a wrapper whose p-substrate is tapped and labelled VSSA (as the RF-DAC does),
    extract, and report whether VSSA and the block's VSSD are two nets. `strip_dnwell` runs the same check
    on a copy without the deep n-well (a negative control: the nets must then merge)."""
    folder = Path(folder) if folder else OUT
    work = folder / ("subcheck_nodnw" if strip_dnwell else "subcheck")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    mag = (folder / f"{TOP}.mag").read_text()
    if strip_dnwell:
        mag, n = re.subn(r"<< dnwell >>\n(rect [^\n]*\n)+", "", mag)
        if not n:
            raise DigitalError("no dnwell in the block to strip")
    (work / f"{TOP}.mag").write_text(mag)
    script = f"""drc off
load sub_wrap -silent
getcell {TOP} 0 child 0 0 parent 0 0
identify xdig
box -4um -4um -2um -2um; paint psubdiffcont; paint locali
box -4um -4um -2um -2um; label VSSA c locali
port make 1
save sub_wrap
select top cell
extract no capacitance
extract no coupling
extract no resistance
extract no length
extract all
ext2spice lvs
ext2spice hierarchy on
ext2spice -o sub_wrap.spice
"""
    M.run_magic(script, work, "subcheck")
    lines = _spice_lines((work / "sub_wrap.spice").read_text())
    child_ports, inst_nets = None, None
    for line in lines:
        tok = line.split()
        if tok[0].lower() == ".subckt" and tok[1] == TOP:
            child_ports = tok[2:]
        elif tok[0].lower().startswith("x") and tok[-1] == TOP:
            inst_nets = tok[1:-1]
    if child_ports is None or inst_nets is None:
        raise DigitalError(f"no {TOP} subcircuit/instance in {work / 'sub_wrap.spice'}")
    conn = dict(zip(child_ports, inst_nets))
    vssd = conn.get("VSSD")
    return {"VSSD_net": vssd, "separate": vssd is not None and vssd != "VSSA", "ports": child_ports}


def _utilisation(gates: list[Gate], fp: dict) -> float:
    _, lef = kit_lef()
    sizes = {m.group(1): float(m.group(2)) * float(m.group(3)) for m in
             re.finditer(r"MACRO (\S+).*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef.read_text(), re.S)}
    area = sum(sizes[g.cell] for g in gates)
    x1, y1, x2, y2 = fp["core"]
    return round(area / ((x2 - x1) * (y2 - y1)), 3)
