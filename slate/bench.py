"""Shared bench plumbing: resolve a deck's includes to generated files, so a committed deck names no path.

A deck may contain these lines, replaced at run time:
    .include sizing_params.spice    -> build/sizing_params.spice (from analysis/sizing.json)
    .include stdcells.spice         -> the kit's sky130_fd_sc_hd SPICE library
    .include dut.spice              -> the netlist under test (schematic or extracted: chosen by `view`)
"""
from __future__ import annotations

from pathlib import Path

from . import pdk, sizing
from .netlist import NETLIST_DIR
from .paths import BUILD

# the extracted view: Magic's parasitic-C netlist of the layout (layout/build.py, `make pex`); its cells keep
# the schematic's names and ports (rfdac = rfdac_core + rfdac_digital), so a bench swaps one file for the other
VIEWS = {"schematic": NETLIST_DIR / "{top}.spice", "extracted": BUILD / "layout" / "{top}" / "{top}.pex.spice"}


def dut_netlist(top: str, view: str) -> Path:
    if view not in VIEWS:
        raise SystemExit(f"error: view '{view}' has no netlist yet (known: {', '.join(VIEWS)})")
    p = Path(str(VIEWS[view]).format(top=top))
    if not p.is_file():
        raise SystemExit(f"error: {p} missing; run 'make {'netlist' if view == 'schematic' else 'pex'}' first")
    return p


def resolve(deck_text: str, top: str = "rfdac", view: str = "schematic") -> str:
    subs = {".include sizing_params.spice": f'.include "{sizing.write_params()}"',
            ".include stdcells.spice": f'.include "{pdk.stdcell_spice()}"' if view == "schematic" else
            "* standard cells: extracted with the layout (in the DUT netlist)"}
    if ".include dut.spice" in deck_text:
        subs[".include dut.spice"] = f'.include "{dut_netlist(top, view)}"'
    for k, v in subs.items():
        deck_text = deck_text.replace(k, v)
    return deck_text
