"""Hand analysis: runs quickly, reproduces the committed sizing table, and meets its own budgets."""
import json
import subprocess
import sys
from pathlib import Path

from analysis import hand
from slate import spec as sp, unmet as um

REPO = Path(__file__).resolve().parent.parent


def test_hand_runs_and_sizing_is_current():
    p = subprocess.run([sys.executable, "-m", "analysis.hand", "--check"], cwd=REPO, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    assert "Sizing table" in p.stdout and "Headroom per corner" in p.stdout


def test_budgets_close():
    o = hand.analyse()
    s = sp.load()
    fs = o["fs"]
    assert fs["p_fs_ideal_dbm"] >= s.by_id["fs_power"].limit + 3.0          # 3 dB design margin
    m = o["matching"]
    assert max(m["sigma_u"].values()) <= m["sigma_u_max_from_dnl"]
    assert m["dnl_worst_est_lsb"] <= s.by_id["dnl"].limit / 1.3
    # a budget that does not close stands on the unmet list (amp_range at the brief's 48 dB, since issue 10)
    listed = {e.shown_by.get("hand") for e in um.load()}
    assert m["amp_range_worst_est_db"] >= s.by_id["amp_range"].limit or \
        "matching.amp_range_worst_est_db" in listed
    for c, p in o["power"].items():
        assert p["total_fs_W"] * 1e3 <= s.by_id["power_fs"].limit, c
        assert p["ratio_code1_pct"] <= s.by_id["power_code1_ratio"].limit, c
    assert o["comparator"]["sigma_total_est_mV"] <= s.by_id["cmp_offset_sigma"].limit / 1.3
    for c, d in o["comparator"]["dynamics"].items():
        assert d["noise_Vrms"] * 1e3 <= s.by_id["cmp_noise"].limit / 1.3, c
        assert d["t_resolve_1mV_s"] * 1e9 <= s.by_id["cmp_resolve_time"].limit / 1.3, c
    assert o["area"]["rfdac_mm2"] <= s.by_id["area_rfdac"].limit
    assert o["area"]["cal_mm2"] <= s.by_id["area_cal"].limit
    for c, h in o["headroom"].items():
        assert h["tail_sat_margin"] > 0.05 and h["sign_sat_margin"] > 0.1 and h["quad_sat_margin"] > 0.1, c


def test_sizing_table_is_what_schematics_read():
    z = json.loads((REPO / "analysis" / "sizing.json").read_text())
    assert z["architecture"]["n_units"] == 255
    for role in ("tail", "sign", "quad"):
        d = z["unit"][role]
        assert d["model"] in ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8") and d["W"] >= 0.42 and d["L"] >= 0.15
