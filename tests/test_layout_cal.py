"""Comparator and calibration layouts (issue 7): DRC-clean on Magic's full deck, LVS-clean against the xschem
netlists, and the guard-ring check (layout/check_rings.py) passing on the intact layouts and failing on every
planted ring fault, also on a ring cut directly in the GDS (so the check reads the layout, not the generator).

Each layout is built into a temporary folder (layout.build.run(..., out=tmp)): cmp_strongarm ~5 s, cal ~30 s
(draw, DRC, extraction, LVS; no parasitic extraction), each fault ~1 s (draw only).
"""
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout import build, check_rings
from layout import cmp as cmp_layout

REPO = Path(__file__).resolve().parent.parent
STEPS = ("draw", "drc", "lvs")
pytestmark = pytest.mark.skipif(shutil.which("magic") is None or shutil.which("netgen") is None,
                                reason="Magic and netgen are needed")


@pytest.fixture(scope="module")
def lvs_netlists():
    for top in ("cmp_strongarm", "cal"):
        subprocess.run([sys.executable, "-m", "slate.netlist", "--top", top], cwd=REPO, check=True,
                       capture_output=True)


@pytest.fixture(scope="module")
def built(lvs_netlists, tmp_path_factory):
    out = {}
    for top in ("cmp_strongarm", "cal"):
        d = tmp_path_factory.mktemp(top)
        out[top] = (build.run(top, steps=STEPS, out=d, quiet=True), d)
    return out


@pytest.mark.parametrize("top", ["cmp_strongarm", "cal"])
def test_drc_and_lvs_clean(built, top):
    rep, _ = built[top]
    assert rep["drc_count"] == 0, f"{top}: DRC errors {rep['drc']}"
    assert rep["lvs_match"], f"{top}: LVS {rep['lvs_final']} (see {rep['lvs_report']})"


def test_cal_area_within_limit(built):
    rep, _ = built["cal"]
    assert 0 < rep["area_mm2"] <= 0.02, rep["area_mm2"]


@pytest.mark.parametrize("top", ["cmp_strongarm", "cal"])
def test_rings_pass_on_intact_layout(built, top):
    _, d = built[top]
    assert check_rings.check(d / f"{top}.gds", top, verbose=False) == []


@pytest.mark.parametrize("fault", sorted(cmp_layout.FAULTS))
def test_ring_faults_fail(lvs_netlists, tmp_path, fault):
    build.run("cmp_strongarm", steps=("draw",), fault=fault, out=tmp_path, quiet=True)
    problems = check_rings.check(tmp_path / "cmp_strongarm.gds", "cmp_strongarm", verbose=False)
    assert problems, f"fault {fault}: the ring check found nothing"


def test_ring_cut_in_gds_fails(built, tmp_path):
    """Cut the p+ tap of the substrate ring (diffusion, implant, contacts, metal) across its right side in the
    written GDS: the check must fail on that file although the generator drew the ring closed."""
    _, d = built["cmp_strongarm"]
    ly = db.Layout()
    ly.read(str(d / "cmp_strongarm.gds"))
    top = ly.cell("cmp_strongarm")
    tap = db.Region(top.begin_shapes_rec(ly.find_layer(65, 44))).merged()
    x_right = tap.bbox().right
    y_mid = tap.bbox().center().y
    cut = db.Region(db.Box(x_right - 1000, y_mid - 500, x_right + 10, y_mid + 500))
    for ld in [(65, 44), (94, 20), (66, 44), (67, 20), (67, 44), (68, 20)]:
        li = ly.find_layer(*ld)
        if li is None:
            continue
        r = db.Region(top.shapes(li)) - cut
        top.shapes(li).clear()
        top.shapes(li).insert(r)
    f = tmp_path / "cut.gds"
    ly.write(str(f))
    problems = check_rings.check(f, "cmp_strongarm", verbose=False)
    assert any("substrate ring" in p for p in problems), problems


def test_cal_ground_short_fails_lvs(lvs_netlists, tmp_path):
    """VSSA shorted to VSSD in the layout (a planted fault): DRC stays clean, LVS must not match."""
    from layout import cal as cal_layout
    assert "vssa_vssd_short" in cal_layout.FAULTS
    rep = build.run("cal", steps=STEPS, fault="vssa_vssd_short", out=tmp_path, quiet=True)
    assert not rep["lvs_match"], rep["lvs_final"]


def test_cal_ring_fault_fails(lvs_netlists, tmp_path):
    """The comparator placed in cal without its substrate ring: the check on the cal layout fails."""
    build.run("cal", steps=("draw",), fault="no_cmp_substrate_ring", out=tmp_path, quiet=True)
    problems = check_rings.check(tmp_path / "cal.gds", "cal", verbose=False)
    assert any("substrate ring" in p for p in problems), problems
