"""The spec checker: a missing measurement is a failure, pending is explicit, margins are reported."""
import json
import math

import pytest

from slate import results, spec as sp
from spec import check


def run(tmp_path, *extra):
    return check.main(["--results", str(tmp_path / "res"), "--md", str(tmp_path / "r.md"), *extra])


def put(tmp_path, bench, view, corner, meas):
    return results.write(bench, view, corner, "short", {k: {"value": v} for k, v in meas.items()},
                         root=tmp_path / "res")


def test_no_measurements_is_missing_and_fails(tmp_path, capsys):
    assert run(tmp_path) == 1
    out = capsys.readouterr().out
    assert "MISSING" in out and "0 pass" in out and "PASS" not in out.replace("0 pass", "")


def _pending_all(tmp_path):
    """A pending list naming every cell of the table."""
    s = sp.load()
    f = tmp_path / "pending_all.toml"
    f.write_text("".join(f'[[pending]]\nrow = "{r.id}"\nviews = {list(r.views)!r}\nreason = "test"\n'.replace("'", '"')
                         for r in s.rows))
    return f


def test_pending_list_is_visible_and_allowed(tmp_path, capsys):
    assert run(tmp_path, "--pending", str(_pending_all(tmp_path))) == 0
    out = capsys.readouterr().out
    assert "PENDING" in out and " 0 missing" in out and "0 pass" in out


def test_the_project_pending_list_names_known_cells(tmp_path):
    """The project's pending list loads against the table; every entry it still has gives its reason."""
    spec = sp.load()
    pend = check.load_pending(check.PENDING_FILE, spec)
    assert all(reason for reason in pend.values())


def test_a_pending_entry_naming_an_unknown_row_is_an_error(tmp_path):
    f = tmp_path / "p.toml"
    f.write_text('[[pending]]\nrow = "no_such_row"\nviews = ["schematic"]\nreason = "x"\n')
    with pytest.raises(sp.SpecError):
        check.load_pending(f, sp.load())


def test_measured_but_pending_is_stale(tmp_path, capsys):
    for c in ("tt", "ss", "ff"):
        put(tmp_path, "rfdac_static", "schematic", c, {"fs_power": -2.0})
    assert run(tmp_path, "--pending", str(_pending_all(tmp_path))) == 1
    assert "STALE" in capsys.readouterr().out


def _only(tmp_path, row, view, values):
    """A spec with one row, so the other rows do not mask the result."""
    s = sp.SPEC_FILE.read_text()
    head = s[:s.index("[[row]]")]
    i = s.index(f'[[row]]\nid = "{row}"')
    j = s.find("[[row]]", i + 5)
    f = tmp_path / "one.toml"
    f.write_text(head + s[i:j if j > 0 else None])
    for c, v in values.items():
        put(tmp_path, "b", view, c, {row: v})
    return ["--spec", str(f), "--lock", "none", "--views", view]


def test_pass_fail_and_margin(tmp_path, capsys):
    args = _only(tmp_path, "power_fs", "schematic", {"tt": 12.5, "ss": 24.0, "ff": 26.0})
    assert run(tmp_path, *args) == 1
    out = capsys.readouterr().out
    lines = {l.split()[1]: l for l in out.splitlines() if l.startswith("power_fs")}
    assert "PASS" in lines["tt"] and "+50.00 %" in lines["tt"]
    assert "PASS" in lines["ss"] and "THIN" in lines["ss"]
    assert "FAIL" in lines["ff"]


def test_min_rows_and_db_margin(tmp_path, capsys):
    args = _only(tmp_path, "fs_power", "schematic", {"tt": -2.0, "ss": -5.0, "ff": -6.5})
    assert run(tmp_path, *args) == 1
    lines = {l.split()[1]: l for l in capsys.readouterr().out.splitlines() if l.startswith("fs_power ")}
    assert "+4.00 dB" in lines["tt"] and "PASS" in lines["tt"]
    assert "THIN" in lines["ss"] and "FAIL" in lines["ff"]


def test_one_corner_measured_others_missing(tmp_path, capsys):
    args = _only(tmp_path, "dnl", "schematic", {"tt": 0.1})
    assert run(tmp_path, *args) == 1
    out = capsys.readouterr().out
    assert out.count("MISSING") == 2


def test_non_finite_measurement_fails(tmp_path, capsys):
    args = _only(tmp_path, "dnl", "schematic", {"tt": 0.1, "ss": 0.1, "ff": math.nan})
    assert run(tmp_path, *args) == 1
    assert "non-finite" in capsys.readouterr().out


def test_duplicate_measurement_is_an_error(tmp_path, capsys):
    put(tmp_path, "bench_a", "schematic", "tt", {"dnl": 0.1})
    put(tmp_path, "bench_b", "schematic", "tt", {"dnl": 0.2})
    assert run(tmp_path) == 2
    assert "measured twice" in capsys.readouterr().err


def test_unknown_row_in_results_is_an_error(tmp_path, capsys):
    put(tmp_path, "x", "schematic", "tt", {"no_such_row": 1.0})
    assert run(tmp_path) == 2


def test_results_are_written_whole(tmp_path):
    p = put(tmp_path, "b", "schematic", "tt", {"dnl": 0.25})
    doc = json.loads(p.read_text())
    assert doc["measured"]["dnl"]["value"] == 0.25
    assert not list(p.parent.glob(".*"))         # no temp file left behind
    with pytest.raises(results.ResultsError):
        results.write("b", "schematic", "tt", "short", {"dnl": {"value": "x"}}, root=tmp_path / "res")


def test_zero_limit_count_row(tmp_path):
    """A 'must be 0' count (design checks) has no relative margin: 0 passes, 1 fails, no crash."""
    row = sp.Row("n_bad", "count", 0.0, 0.0, "LSB", "max", "value", ("tt",), ("schematic",), "b")
    assert row.passes(0.0) and not row.passes(1.0)
    assert row.margin(0.0) == (0.0, "LSB") and row.margin(1.0) == (-1.0, "LSB")
    assert not row.margin_is_thin(0.0)
