"""The specification table: complete, faithful to the brief, frozen after M1, and strict about bad input."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

from slate import spec as sp
from spec import check

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
BRIEF = (REPO / "tests" / "fixtures" / "brief_spec_table.txt").read_text()

# each row id -> (regex over the brief's table, direction the brief's wording implies)
BRIEF_ROWS = {
    "fs_power": (r"at least (-?[\d.]+) dBm", "min"),
    "amp_range": (r"Amplitude range: ([\d.]+) dB", "min"),
    "dnl": (r"DNL: at most ([\d.]+) LSB", "max"),
    "inl_trim": (r"INL: at most ([\d.]+) LSB after trim", "max"),
    "lo_leak": (r"LO leakage: at most (-?[\d.]+) dBc", "max"),
    "bounce_spur": (r"bounce: at most (-?[\d.]+) dBc", "max"),
    "power_fs": (r"Power: at most ([\d.]+) mW", "max"),
    "power_code1_ratio": (r"code 1 is at most ([\d.]+)%", "max"),
    "cmp_offset_sigma": (r"offset sigma at most ([\d.]+) mV", "max"),
    "cmp_noise": (r"Noise at most ([\d.]+) mV rms", "max"),
    "cmp_resolve_time": (r"resolves 1 mV within ([\d.]+) ns", "max"),
    "cmp_bounce_shift": (r"bounce is at most ([\d.]+) mV", "max"),
    "area_rfdac": (r"RF-DAC at most ([\d.]+) mm", "max"),
    "area_cal": (r"trim at most ([\d.]+) mm", "max"),
}


def test_every_brief_row_is_in_the_spec_with_the_brief_figure():
    s = sp.load()
    assert len(s.rows) == sp.N_BRIEF_ROWS == len(BRIEF_ROWS)
    for rid, (rx, direction) in BRIEF_ROWS.items():
        assert rid in s.by_id, f"brief row {rid} missing from spec/spec.toml"
        m = re.search(rx, BRIEF)
        assert m, f"brief text for {rid} not found in the fixture"
        r = s.by_id[rid]
        assert r.brief == float(m.group(1)), f"{rid}: brief figure {r.brief} != brief's {m.group(1)}"
        assert r.direction == direction


def test_rows_hold_at_three_corners_and_both_views():
    s = sp.load()
    assert set(s.corners) >= {"tt", "ss", "ff"}
    for r in s.rows:
        if r.views == ("layout",):
            continue                    # geometry: one value, no process corner
        assert set(r.corners) == {"tt", "ss", "ff"}, r.id
        assert set(r.views) == {"schematic", "extracted"}, r.id


def test_mc_is_30_fixed_seeds():
    s = sp.load()
    assert s.mc_samples == 30 and s.mc_seeds() == list(range(s.mc_first_seed, s.mc_first_seed + 30))


def test_limits_equal_the_m1_table():
    s = sp.load()
    assert check.check_lock(s, sp.LOCK_FILE) == []


def test_only_m1_revisions_differ_from_the_brief_and_carry_reasons():
    for r in sp.load().rows:
        if r.limit != r.brief:
            assert r.m1_revision and len(r.m1_revision.split()) > 20, r.id


def _copy_spec(tmp_path, text_edit):
    src = sp.SPEC_FILE.read_text()
    dst = tmp_path / "spec.toml"
    dst.write_text(text_edit(src))
    return dst


def test_a_limit_changed_after_m1_is_caught(tmp_path):
    f = _copy_spec(tmp_path, lambda t: t.replace('id = "dnl"', 'id = "dnl"', 1).replace(
        'limit = 0.5\nunit = "LSB"', 'limit = 0.7\nunit = "LSB"\nm1_revision = "a late change, with words enough to look like a reason but after M1 it is not allowed at all"', 1))
    s = sp.load(f)
    errs = check.check_lock(s, sp.LOCK_FILE)
    assert any("dnl" in e and "limit" in e for e in errs)
    rc = check.main(["--spec", str(f), "--results", str(tmp_path / "none"), "--md", str(tmp_path / "r.md")])
    assert rc == 1


def test_a_missing_row_is_caught(tmp_path):
    def drop_lo(t):
        i = t.index('[[row]]\nid = "lo_leak"')
        j = t.index("[[row]]", i + 5)
        return t[:i] + t[j:]
    s = sp.load(_copy_spec(tmp_path, drop_lo))
    assert "lo_leak" not in s.by_id
    errs = check.check_lock(s, sp.LOCK_FILE)
    assert any("lo_leak" in e for e in errs)


@pytest.mark.parametrize("case, words", [
    ("spec_bad_toml.toml", "not valid TOML"),
    ("spec_missing_field.toml", "missing field(s) limit"),
    ("spec_unknown_corner.toml", "unknown corner 'xx'"),
    ("spec_unreasoned_revision.toml", "without an m1_revision reason"),
    ("spec_bad_unit.toml", "unit 'W'"),
])
def test_malformed_spec_gives_one_line_error(case, words):
    with pytest.raises(sp.SpecError) as e:
        sp.load(CASES / case)
    msg = str(e.value)
    assert words in msg and "\n" not in msg
    p = subprocess.run([sys.executable, "-m", "spec.check", "--spec", str(CASES / case)], cwd=REPO,
                       capture_output=True, text=True)
    assert p.returncode == 2
    assert len(p.stderr.strip().splitlines()) == 1 and words in p.stderr


def test_unknown_corner_is_refused_by_name():
    with pytest.raises(sp.SpecError, match="unknown corner 'sf2'"):
        sp.load().corner("sf2")
    p = subprocess.run([sys.executable, "-m", "benches.unit_dc.run", "--corners", "tt,zz"], cwd=REPO,
                       capture_output=True, text=True)
    assert p.returncode == 2 and "unknown corner 'zz'" in p.stderr and len(p.stderr.strip().splitlines()) == 1
