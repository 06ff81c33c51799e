"""Comparator and calibration layouts (issue 7): DRC-clean on Magic's full deck, LVS-clean against the xschem
netlists, and the guard-ring check (layout/check_rings.py) passing on the intact layouts and failing on every
planted ring fault, also on a ring cut directly in the GDS (so the check reads the layout, not the generator).

The intact layouts are make layout's own (build/layout/<top>) when current, else built here into a temporary
folder (cmp_strongarm ~5 s, cal ~30 s: draw, DRC, extraction, LVS); each fault is drawn into a temporary
folder with only the step that must catch it (~1 s draw, LVS a few s).

The cal generator derives its floorplan from the device sizes: with every size of the comparator, sense, trim
and unit sections of the sizing table scaled by 0.7 ... 1.4 it still draws (its self-check passes and every
schematic device is drawn with its size), at 0.75 and 1.3 Magic's full deck finds no error (~10 s each), and
the self-check does raise when a part is forced onto another.
"""
import copy
import json
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout import build, check_rings
from layout import cal as cal_layout
from layout import cmp as cmp_layout
import reuse
from slate import sizing
from slate.netlist import NETLIST_DIR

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
    """make layout's own build of each block (build/layout/<top>: draw, both DRC decks, LVS, extraction) when
    it is current (tests/reuse.py), else the block built here into a temporary folder."""
    out = {}
    for top in ("cmp_strongarm", "cal"):
        got = reuse.layout_report(top, NETLIST_DIR / f"{top}_lvs.spice")
        if got is None:
            d = tmp_path_factory.mktemp(top)
            got = (build.run(top, steps=STEPS, out=d, quiet=True), d)
        out[top] = got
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
    """VSSA shorted to VSSD in the layout (a planted fault): LVS must not match (drawn and compared only: the
    smallest run that shows the fault caught)."""
    from layout import cal as cal_layout
    assert "vssa_vssd_short" in cal_layout.FAULTS
    rep = build.run("cal", steps=("draw", "lvs"), fault="vssa_vssd_short", out=tmp_path, quiet=True)
    assert not rep["lvs_match"], rep["lvs_final"]


def test_cal_ring_fault_fails(lvs_netlists, tmp_path):
    """The comparator placed in cal without its substrate ring: the check on the cal layout fails."""
    build.run("cal", steps=("draw",), fault="no_cmp_substrate_ring", out=tmp_path, quiet=True)
    problems = check_rings.check(tmp_path / "cal.gds", "cal", verbose=False)
    assert any("substrate ring" in p for p in problems), problems


# ---- the floorplan follows the sizing table ---------------------------------------------------------

SCALED_PARTS = ("comparator", "sense", "trim", "unit")


def scaled_table(f: float) -> dict:
    """The sizing table with every MOS width and every length >= 0.5 um of the parts the cal block draws
    scaled by f (widths on a 0.08 um grid, lengths on 0.01 um; resistor widths are their models' and stay)."""
    z = copy.deepcopy(sizing.load())

    def walk(d, path):
        for k, v in d.items():
            if isinstance(v, dict):
                walk(v, path + (k,))
            elif isinstance(v, bool) or not isinstance(v, (int, float)):
                continue
            elif (k == "W" and not (path[-1] in ("iso_r", "ladder_r") or path == ("sense",))) or \
                    k in ("swap_n_W", "swap_p_W"):
                d[k] = max(0.42, round(round(v * f / 0.08) * 0.08, 3))
            elif k == "L" and v >= 0.5:
                d[k] = round(round(v * f / 0.01) * 0.01, 3)
    for part in SCALED_PARTS:
        walk(z[part], (part,))
    return z


@pytest.fixture
def scaled(monkeypatch):
    def use(f: float) -> dict:
        z = scaled_table(f)
        monkeypatch.setattr(sizing, "load", lambda *a, **k: json.loads(json.dumps(z)))
        return z
    return use


@pytest.mark.parametrize("f", [0.7, 0.85, 1.2, 1.4])
def test_cal_floorplan_follows_sizes(scaled, f):
    """build() at scaled sizes: no GeometryError, every device drawn at its (scaled) size, and the filter
    capacitors sit above the comparator's real extent."""
    from layout import cells_cal
    ref = cal_layout.build().bbox()
    ref_w = {n: cells_cal.schematic_devices("cal")[n].w for n in ("XMCIP", "XMDVT0", "XMLSA")}
    scaled(f)
    devs = cells_cal.schematic_devices("cal")
    assert all(devs[n].w != w for n, w in ref_w.items())          # the scaled table is the one drawn
    cell = cal_layout.build()
    cmp_box = next(i for i in cell.insts if i.cell.name == cmp_layout.TOP).bbox()
    caps = [r for layer, r in cell.rects if layer == "ndiff" and r.x1 >= cmp_box.x1 and r.y1 > cmp_box.y1]
    assert caps and min(r.y1 for r in caps) > cmp_box.y2
    assert (cell.bbox().w * cell.bbox().h > ref.w * ref.h) == (f > 1)


@pytest.mark.parametrize("f", [0.75, 1.3])
def test_cal_scaled_drc_clean(scaled, tmp_path, f):
    """Magic's full deck on the layout drawn at scaled sizes (LVS would need the scaled schematic)."""
    scaled(f)
    rep = build.run("cal", steps=("draw", "drc"), out=tmp_path, quiet=True)
    assert rep["drc_count"] == 0, rep["drc"]


def test_cal_self_check_raises(monkeypatch):
    """The ladder mirror forced down onto the trim ladder: build() must refuse with the two parts named."""
    orig = cal_layout.floorplan

    def squeezed(devs):
        pl = orig(devs)
        pl["y_p0"] = pl["bus_y"][-1] - 1500
        return pl
    monkeypatch.setattr(cal_layout, "floorplan", squeezed)
    with pytest.raises(cal_layout.GeometryError, match="ladder mirror"):
        cal_layout.build()
