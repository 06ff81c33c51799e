# layout/ — Magic layout drawn by script from the sizing table

Every cell is drawn by Python that writes Magic Tcl (`box ...; paint <layer>`, `getcell`, `label`/`port make`):
the geometry is computed in Python (numbers from `analysis/sizing.json` via `slate.sizing`, rules from
`layout/tech.py`), Magic paints it, generates implants and contact cuts, writes `.mag` and GDS, runs the full
DRC deck and extracts. Why Python and not hand-written Tcl: the placements and routes are computed (arrays,
common centroid, rails), and one language computes them; the Tcl written is plain Magic and is kept beside
the output (`build/layout/<block>/draw_<block>.tcl`).

## Files
| file | what |
|---|---|
| `geom.py` | `Rect`, `Cell` (rects on Magic layers, labels/ports, instances), Tcl writer; integer nm on the 5 nm grid |
| `tech.py` | the sky130A rules the generators draw to (nm) |
| `devices.py` | `mos_strip` (multi-finger MOS with contact stripes, met2 rails — whole-strip or short — gate li bars and met1 gate pins), `tap_row` |
| `route.py` | via stacks with legal pads, wires, vertical met3 spines |
| `compose.py` | a column of stacked strips (n-wells and taps added) joined by spines: left-edge track packing, shield spines, strips side by side |
| `cells.py` | the switch columns (MSB column, LSB block, each with its LO driver), bias periphery, decoupling |
| `tails.py` | the common-centroid current-source array with its dummy ring |
| `core.py` | `rfdac_core`: switch row, bus band, T channel, array, bias, decoupling, ports |
| `digital.py`, `digital_pnr.tcl` | `rfdac_digital`: OpenROAD place and route of the schematic's gates, DEF into Magic, deep n-well |
| `top.py` | `rfdac`: core + digital block + the routed channel between them; planted faults |
| `cells_cal.py`, `cmp.py`, `cal.py` | the comparator and the calibration block; planted faults |
| `check_shields.py`, `check_rings.py` | layout checks from the GDS (KLayout): LO shields, comparator guard rings |
| `magic.py` | batch Magic (draw, DRC `drc(full)`, extraction for LVS / with parasitic C) and netgen LVS (JSON result) |
| `build.py` | `python -m layout.build --block <top>`: draw → DRC → extract → LVS → PEX, `report.json`, area row |

## Conventions
- A layout cell has the **name and ports of its schematic subcircuit** (`build/netlist/<top>_lvs.spice`):
  port labels are drawn with `Cell.label(layer, rect, NAME, port=True)` in the order of the `.subckt` line,
  so the extracted netlist can replace the schematic one in every bench unchanged.
- Sub-blocks that exist in the schematic hierarchy (e.g. `lo_drv`, `rfdac_bias`) are drawn as cells of the
  same name when their devices are drawn together; where the layout must interleave devices of several
  schematic cells (common centroid), it is flat and netgen flattens the schematic cell to compare.
- Standard cells are the kit's (`sky130_fd_sc_hd__*`), placed with `getcell` from the kit's `.mag` library
  (Magic's search path from the kit's magicrc); never copied into the repository.
- Substrate: the p-substrate is VSSA. Anything on VSSD (standard cells) sits in a deep n-well whose p-well is
  tapped to VSSD and whose n-well ring is tied to VDDD, so VSSA and VSSD stay two nets in extraction.
- Output goes to `build/layout/<top>/` (ignored by git): `.mag`, `.gds`, `drc_<top>.txt`, `<top>.lvs.spice`,
  `lvs_<top>.out/.json`, `<top>.pex.spice`, `report.json`.
- DRC is clean on `drc(full)` with no waiver; LVS must say "Circuits match uniquely" with no property errors.
