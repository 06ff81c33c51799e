"""The working simulation path: kit library -> ngspice -> results -> spec checker, with corners
and fixed-seed Monte Carlo; and a planted fault that the check must catch."""
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches.unit_dc import run as unit_dc
from slate import ngspice, pdk, spec as sp
from slate.paths import BUILD
from spec import check
import reuse

REPO = Path(__file__).resolve().parent.parent
CHECKS = REPO / "analysis" / "checks.toml"


@pytest.fixture(scope="module", autouse=True)
def hand_json():
    subprocess.run([sys.executable, "-m", "analysis.hand", "--json", str(BUILD / "hand.json")], cwd=REPO,
                   check=True, capture_output=True)


def test_trimmed_library_has_every_section():
    txt = pdk.build_lib().read_text()
    for p in pdk.PROCESSES:
        assert f".lib {p}\n" in txt and f".lib {p}_mm\n" in txt
    assert "MC_MM_SWITCH=1" in txt and "/corners/" not in txt      # no legacy discrete includes


def test_unit_dc_at_three_corners_with_30_mc_passes_the_design_checks(tmp_path, capsys):
    """The unit_dc bench at tt/ss/ff with the specification's 30 seeds passes its design checks: make test's
    own results (build/design_checks, `make unit-dc`) when they are current, else the bench run here."""
    root = reuse.bench_results("unit_dc", "schematic", ["tt", "ss", "ff"], BUILD / "design_checks")
    if root is None:
        unit_dc.measure(["tt", "ss", "ff"], 30, unit_dc.DECK, tmp_path)
        root = tmp_path
    rc = check.main(["--spec", str(CHECKS), "--unmet", "none", "--results", str(root),
                     "--md", str(tmp_path / "r.md"), "--bench", "unit_dc"])
    out = capsys.readouterr().out
    assert rc == 0, out
    assert "15 cells: 15 pass" in out
    doc = json.loads((root / "schematic" / "unit_dc" / "tt.json").read_text())
    assert doc["seeds"] == sp.load().mc_seeds()
    assert len(doc["measured"]["unit_sigma_agree"]["samples"]) == 30


def test_fixed_seed_is_reproducible_and_seeds_differ():
    s = sp.load()
    b = unit_dc.body(unit_dc.DECK)
    runs = [ngspice.Run("seedtest/a", b, s.corner("tt"), seed=7), ngspice.Run("seedtest/b", b, s.corner("tt"), seed=7),
            ngspice.Run("seedtest/c", b, s.corner("tt"), seed=8)]
    d = ngspice.run_many(runs, BUILD / "sim", "seeds")
    a, b2, c = (unit_dc.read(d[f"seedtest/{k}"]) for k in "abc")
    assert a == b2
    assert a["o1"] != c["o1"]


def test_planted_half_width_tail_fails_the_unit_current_check(tmp_path, capsys):
    deck = unit_dc.DECK.read_text()
    # plant in a copy of the netlist: the weight-1 cell's tail at half width
    from slate import netlist as nl
    import re
    net = nl.netlist("rfdac").read_text()
    sub = re.search(r"^\.subckt rfdac_cell_w1\b.*?^\.ends", net, re.M | re.S).group(0)
    sub_bad = re.sub(r"^(XMT .*?\bW=)([0-9.]+)", lambda x: f"{x.group(1)}{float(x.group(2)) / 2:g}", sub, count=1,
                     flags=re.M)
    assert sub_bad != sub
    fn = tmp_path / "rfdac_fault.spice"
    fn.write_text(net.replace(sub, sub_bad))
    bad = unit_dc.DECK.read_text().replace(".include dut.spice", f'.include "{fn}"')
    f = tmp_path / "unit_dc_fault.spice"
    f.write_text(bad)
    unit_dc.measure(["tt"], 0, f, tmp_path / "res")
    rc = check.main(["--spec", str(CHECKS), "--unmet", "none", "--results", str(tmp_path / "res"),
                     "--md", str(tmp_path / "r.md"), "--bench", "unit_dc"])
    out = capsys.readouterr().out
    assert rc == 1
    line = next(l for l in out.splitlines() if l.startswith("unit_current_err") and " tt " in l)
    assert "FAIL" in line


def test_a_failing_deck_raises_with_the_log_line():
    s = sp.load()
    with pytest.raises(ngspice.SimError, match="deck did not reach|ngspice reported"):
        ngspice.run(ngspice.Run("bad/deck", "XQ a b c d no_such_model w=1 l=1\n.control\nop\n.endc\n",
                                s.corner("tt")), BUILD / "sim")


def test_an_unseeded_noise_source_is_refused_before_it_runs(tmp_path):
    """ngspice 45's TRNOISE ignores every seed: a deck with one is refused, and no run folder is made. A
    comment that names it is not a source."""
    s = sp.load()
    body = "* TRNOISE(1m 1n 0 0) in a comment is no source\nV1 a 0 DC 0 {}\nR1 a 0 1k\n" \
           ".control\nop\necho SLATE_DONE\n.endc\n"
    with pytest.raises(ngspice.SimError, match="TRNOISE is not seeded"):
        ngspice.run(ngspice.Run("noise/unseeded", body.format("trnoise(1m 1n 0 0)"), s.corner("tt")), tmp_path)
    assert not (tmp_path / "noise" / "unseeded").exists()
    d = ngspice.run(ngspice.Run("noise/none", body.format(""), s.corner("tt")), tmp_path)
    assert (d / "cpu.json").is_file()
