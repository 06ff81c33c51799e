"""RF-DAC digital block layout (issue 6): OpenROAD place and route + Magic deep n-well, checked by build.

Uses build/layout/rfdac_digital when it is newer than every input (`make layout-digital` made it);
otherwise builds it here (about 2 minutes on 2 cores). Needs build/netlist/rfdac_lvs.spice (`make netlist`).
"""
from __future__ import annotations

import json
import shutil

import pytest

import reuse
from slate.netlist import NETLIST_DIR

pytestmark = pytest.mark.skipif(
    any(shutil.which(t) is None for t in ("openroad", "magic", "netgen")),
    reason="OpenROAD, Magic or netgen not on PATH")

from layout import build as B  # noqa: E402
from layout import digital as D  # noqa: E402

def _fresh(folder) -> bool:
    return (folder / f"{D.TOP}.mag").is_file() and \
        reuse.layout_report(D.TOP, NETLIST_DIR / "rfdac_lvs.spice") is not None


@pytest.fixture(scope="module")
def built():
    if not (NETLIST_DIR / "rfdac_lvs.spice").is_file():
        pytest.fail("build/netlist/rfdac_lvs.spice missing: run 'make netlist'")
    folder = D.OUT
    if not _fresh(folder):
        B.run(D.TOP, quiet=True)
    rep = json.loads((folder / "report.json").read_text())
    pnr = json.loads((folder / "pnr.json").read_text())
    return rep, pnr, D.load_cell(folder)


def _schematic_ports() -> list[str]:
    subs = D.parse_subckts((NETLIST_DIR / "rfdac_lvs.spice").read_text())
    return subs[D.TOP].ports


# ---- the schematic -> Verilog step (fast, no tools)
def test_netlist_flattened_from_schematic():
    ports, gates = D.netlist_cells()
    subs = D.parse_subckts((NETLIST_DIR / "rfdac_lvs.spice").read_text())
    n_dec = len(subs["rfdac_dec"].insts)
    n_top = len([i for i in subs[D.TOP].insts if i[2] != "rfdac_dec"])
    assert len(gates) == n_dec + n_top
    assert len({g.name for g in gates}) == len(gates)
    assert all(g.cell.startswith("sky130_fd_sc_hd__") for g in gates)
    v = D.verilog(ports, gates)
    for g in gates:
        assert f"{g.cell} {g.name} (" in v
    assert "VPWR" not in v and "VGND" not in v


def test_netlist_rejects_a_wrong_power_pin(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt rfdac_digital A Y VDDD VSSD\n"
                   "x1 A VSSD VSSD VDDD VSSD Y sky130_fd_sc_hd__inv_1\n.ends\n")
    with pytest.raises(D.DigitalError, match="VPWR"):
        D.netlist_cells(bad)


def test_top_pin_list():
    pins = D.TOP_PINS
    assert len(pins) == 122 == len(set(pins))
    outs = [p for p in _schematic_ports() if p not in D.INPUTS and p not in D.SUPPLIES]
    assert sorted(pins) == sorted(outs)
    assert pins[:17] == ["SELP0", "SELPB0", "SELN0", "SELNB0", "SELP1", "SELPB1", "SELN1", "SELNB1",
                         "SELP2", "SELPB2", "SELN2", "SELNB2", "SELP3", "SELPB3", "SELN3", "SELNB3", "LOEN15"]
    assert pins[-7:] == ["SELP18", "SELPB18", "SELN18", "SELNB18", "CAL14", "CALB14", "LOEN14"]


# ---- the built block
def test_drc_clean(built):
    rep, _, _ = built
    assert "drc_count" in rep
    assert rep["drc_count"] == 0, rep["drc"]


def test_lvs_match(built):
    rep, _, _ = built
    assert rep["lvs_match"] is True, rep["lvs_final"]
    text = open(rep["lvs_report"]).read()
    assert "Circuits match uniquely." in text.split("Final result")[-1]
    assert "property errors" not in text.lower().split("final result")[-1]


def test_netlist_kept_intact(built):
    """The DEF holds exactly the schematic's instances, plus tap and fill cells only."""
    _, pnr, _ = built
    _, gates = D.netlist_cells()
    comps = D.def_components((D.OUT / f"{D.TOP}.def").read_text())
    extra = {n: c for n, c in comps.items() if c == D.TAP_CELL or c in D.FILL_CELLS}
    assert {n: c for n, c in comps.items() if n not in extra} == {g.name: g.cell for g in gates}
    assert pnr["cells_schematic"] == len(gates)
    assert pnr["utilisation"] <= 0.5


def test_ports_and_pin_order(built):
    _, pnr, cell = built
    b = cell.bbox()
    assert (b.x1, b.y1) == (0, 0)
    # the die is at least DIE_W wide and grows to hold the output pins under the core's input feet
    assert b.w >= D.DIE_W * 1000 - 1
    assert abs(b.w - round(pnr["die_um"][2] * 1000)) <= 1
    assert abs(b.h - round(pnr["die_um"][3] * 1000)) <= 1
    assert cell.port_names() == _schematic_ports()
    top = sorted((lb.rect.cx, lb.text) for lb in cell.labels if lb.rect.y2 == b.y2)
    assert [t for _, t in top] == D.TOP_PINS
    for lb in cell.labels:
        if lb.text in D.TOP_PINS:
            assert lb.layer == "metal2" and lb.rect.y2 == b.y2
        elif lb.text in D.INPUTS:
            assert lb.layer == "metal2" and lb.rect.y1 == b.y1
        else:
            assert lb.text in D.SUPPLIES and lb.layer == "metal4"
    assert {lb.text for lb in cell.labels if lb.layer == "metal4"} == set(D.SUPPLIES)


def test_vssd_isolated_from_substrate(built):
    """In a wrapper whose substrate is VSSA, VSSD stays its own net; without the deep n-well it merges."""
    r = D.substrate_check(D.OUT)
    assert r["separate"], r["VSSD_net"]
    r = D.substrate_check(D.OUT, strip_dnwell=True)
    assert not r["separate"], r["VSSD_net"]
