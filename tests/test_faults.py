"""Planted faults on the schematics that the specification checks must catch (brief: planted faults).

One unary (MSB) cell's tail at half width -> the DNL row FAILs at a carry code; one comparator input device at
half width -> the offset row FAILs.
"""
import re
import subprocess
import sys
from pathlib import Path

import pytest

from benches.rfdac_dnl import run as dnl
from slate import netlist
from spec import check

REPO = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def sim_netlist():
    subprocess.run([sys.executable, "-m", "rtl.synth"], cwd=REPO, check=True, capture_output=True)
    subprocess.run([sys.executable, "-m", "xschem.generate", "--check"], cwd=REPO, check=True, capture_output=True)
    return netlist.netlist("rfdac")


def half_width_unary_tail(text: str, cell: int = 4) -> str:
    """Copy rfdac_cell_w16 as rfdac_cell_w16_fault with its tail at half width; point cell `cell` to it."""
    m = re.search(r"^\.subckt rfdac_cell_w16\b.*?^\.ends\n", text, re.M | re.S)
    body = m.group(0).replace(".subckt rfdac_cell_w16", ".subckt rfdac_cell_w16_fault", 1)
    w = re.search(r"^XMT .*?\bW=([0-9.]+)", body, re.M)
    assert w, "tail device not found"
    body = re.sub(r"^(XMT .*?\bW=)([0-9.]+)", lambda x: f"{x.group(1)}{float(x.group(2)) / 2:g}", body, count=1, flags=re.M)
    text = text.replace(m.group(0), m.group(0) + body)
    new, n = re.subn(rf"^(xc{cell} .*?)\brfdac_cell_w16$", r"\1rfdac_cell_w16_fault", re.sub(r"\n\+", " ", text),
                     count=1, flags=re.M)
    assert n == 1, "unary cell instance not found"
    return new


def test_half_width_unary_tail_fails_dnl(sim_netlist, tmp_path, capsys):
    bad = tmp_path / "rfdac_fault.spice"
    bad.write_text(half_width_unary_tail(sim_netlist.read_text()))
    assert netlist.ideal_elements(bad.read_text(), "rfdac") == []
    out = dnl.measure(["tt"], 2, root=tmp_path / "res", design_root=tmp_path / "dc", dut_netlist=bad,
                      sim_root=tmp_path / "sim")["tt"]
    assert out["meas"]["dnl"]["value"] > 0.5
    capsys.readouterr()
    rc = check.main(["--results", str(tmp_path / "res"), "--md", str(tmp_path / "r.md"), "--bench", "rfdac_dnl",
                     "--views", "schematic"])
    text = capsys.readouterr().out
    assert rc == 1
    line = next(l for l in text.splitlines() if l.startswith("dnl ") and " tt " in l)
    assert "FAIL" in line


def test_half_width_comparator_input_device_fails_offset(tmp_path, capsys):
    """One comparator input device at half width -> the offset row FAILs.

    At half width the device's current and its drain capacitance both halve, so its drain discharges at
    nearly the nominal rate: the systematic offset left over is the difference of the remaining terms and
    changes sign across the corners (this design: about -2 mV at tt, +16 mV at ss, -21 mV at ff). The spec
    check holds the row at every corner, so the test plants the fault at all three, asserts that the check
    fails on this row and that it fails at a corner, and that the same bench on the good netlist passes."""
    from benches.cmp import run as cmp
    good = netlist.netlist("cmp_strongarm")
    text = good.read_text()
    bad_text, n = re.subn(r"^(XMM1 X1 INP S VSSA sky130_fd_pr__nfet_01v8 L=[0-9.]+ W=)([0-9.]+)",
                          lambda x: f"{x.group(1)}{float(x.group(2)) / 2:g}", text, count=1, flags=re.M)
    assert n == 1
    bad = tmp_path / "cmp_fault.spice"
    bad.write_text(bad_text)
    corners = ["tt", "ss", "ff"]
    out = cmp.measure(corners, 4, root=tmp_path / "res", design_root=tmp_path / "dc", netlist=bad,
                      trnoise=False, sim_root=tmp_path / "sim")
    assert max(out[c]["meas"]["cmp_offset_sigma"]["value"] for c in corners) > 5.0
    capsys.readouterr()
    rc = check.main(["--results", str(tmp_path / "res"), "--md", str(tmp_path / "r.md"), "--bench", "cmp",
                     "--views", "schematic"])
    text = capsys.readouterr().out
    assert rc == 1
    lines = [l for l in text.splitlines() if l.startswith("cmp_offset_sigma")]
    assert len(lines) == 3 and any("FAIL" in l for l in lines)
    # and the same bench on the good netlist passes that row at every corner
    ok = cmp.measure(corners, 4, root=tmp_path / "res_ok", design_root=tmp_path / "dc_ok", trnoise=False,
                     sim_root=tmp_path / "sim_ok")
    assert all(ok[c]["meas"]["cmp_offset_sigma"]["value"] < 5.0 for c in corners)
