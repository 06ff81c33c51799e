"""The release gate: one line per reason while anything is unmet, failing or stale; clear only when nothing is,
or when what is left is out of reach with three recorded attempts and an analysis."""
import subprocess
import sys
from pathlib import Path

import synth
from slate import spec as sp
from spec import release
from test_checker import CELL, ITEM, one_row_spec, put_row

REPO = Path(__file__).resolve().parent.parent
SPEC = sp.load()
ATTEMPT = '[[unmet.attempts]]\ndate = "2026-12-17"\ncommit = "0000000"\nchange = "try {n}"\nmeasured = "m {n}"\n'
ANALYSIS = ('analysis = "The ideal figure of this design sits on the limit; the matching spread of one unit cell '
            'moves it past the limit for one seed in three, and no sizing inside the area row changes that."\n')


def gate(tmp_path, unmet_body: str, spec_file: Path, capsys):
    u = tmp_path / "unmet.toml"
    u.write_text("schema = 1\n" + unmet_body)
    rc = release.main(["--spec", str(spec_file), "--results", str(tmp_path / "res"), "--unmet", str(u),
                       "--root", str(tmp_path)])
    return rc, capsys.readouterr().out.strip().splitlines()


def _passing(tmp_path, ff=12.0):
    f = one_row_spec(tmp_path, "power_fs")
    put_row(tmp_path, "power_fs", "schematic", {"tt": 12.0, "ss": 12.0}, form="full")
    put_row(tmp_path, "power_fs", "extracted", {"tt": 12.0, "ss": 12.0, "ff": 12.0}, form="full")
    put_row(tmp_path, "power_fs", "schematic", {"ff": ff}, form="full")
    return f


def test_clear_when_everything_passes_and_the_list_is_empty(tmp_path, capsys):
    rc, out = gate(tmp_path, "", _passing(tmp_path), capsys)
    assert rc == 0 and out[-1] == "release: clear"


def test_no_results_blocks(tmp_path, capsys):
    rc, out = gate(tmp_path, "", one_row_spec(tmp_path, "power_fs"), capsys)
    assert rc == 1 and any("no results" in l for l in out)


def test_a_fresh_failing_cell_blocks(tmp_path, capsys):
    rc, out = gate(tmp_path, "", _passing(tmp_path, ff=25.2), capsys)
    assert rc == 1 and "FAIL: power_fs ff schematic" in out
    assert out[-1] == "release blocked: 1 reason(s)"


def test_a_short_form_figure_blocks(tmp_path, capsys):
    f = _passing(tmp_path)
    put_row(tmp_path, "power_fs", "schematic", {"ff": 12.0}, form="short")
    rc, out = gate(tmp_path, "", f, capsys)
    assert rc == 1 and any(l.startswith("REFUSED: 1 cell(s) from short forms only") and "power_fs ff schematic" in l
                           for l in out)


def test_a_listed_cell_blocks_while_listed(tmp_path, capsys):
    rc, out = gate(tmp_path, CELL.format(corners="ff = 25.2"), _passing(tmp_path, ff=25.2), capsys)
    assert rc == 1 and any(l.startswith("UNMET: power_fs schematic ff") for l in out)


def test_a_listed_cell_that_passes_blocks_as_stale(tmp_path, capsys):
    rc, out = gate(tmp_path, CELL.format(corners="ff = 25.2"), _passing(tmp_path, ff=24.0), capsys)
    assert rc == 1 and any(l.startswith("STALE: power_fs ff schematic") for l in out)


def test_a_not_built_item_blocks_and_its_file_makes_it_stale(tmp_path, capsys):
    f = _passing(tmp_path)
    rc, out = gate(tmp_path, ITEM.format(by='file = "views/dut.lef"'), f, capsys)
    assert rc == 1 and any(l.startswith("UNMET: view lef.dut") for l in out)
    (tmp_path / "views").mkdir()
    (tmp_path / "views" / "dut.lef").write_text("VERSION 5.8 ;\n")
    rc, out = gate(tmp_path, ITEM.format(by='file = "views/dut.lef"'), f, capsys)
    assert rc == 1 and any(l.startswith("STALE: view lef.dut: views/dut.lef exists") for l in out)


def _out_of_reach(n_attempts: int) -> str:
    base = CELL.format(corners="ff = 25.2").split("[[unmet.attempts]]")[0]
    return base + "out_of_reach = true\n" + ANALYSIS + "".join(ATTEMPT.format(n=i) for i in range(n_attempts))


def test_an_out_of_reach_entry_with_two_attempts_blocks(tmp_path, capsys):
    rc, out = gate(tmp_path, _out_of_reach(2), _passing(tmp_path, ff=25.2), capsys)
    assert rc == 1 and any("out of reach claimed with 2 attempt(s)" in l for l in out)


def test_an_out_of_reach_entry_with_three_attempts_and_an_analysis_passes_and_stays_printed(tmp_path, capsys):
    rc, out = gate(tmp_path, _out_of_reach(3), _passing(tmp_path, ff=25.2), capsys)
    assert rc == 0 and out[-1] == "release: clear"
    assert any(l.startswith("UNMET (out of reach, accepted): power_fs schematic ff: best 25.2 mW") for l in out)


def test_make_release_fails_on_the_project_and_names_each_entry():
    """The project's list holds entries: the gate names every one of them (results or not)."""
    from slate import unmet as um
    p = subprocess.run([sys.executable, "-m", "spec.release", "--results", "/nonexistent/none"], cwd=REPO,
                       capture_output=True, text=True)
    assert p.returncode == 1
    for e in um.load():
        assert any(e.id in l or (e.kind == "cell" and f"{e.row} {e.view}" in l) for l in p.stdout.splitlines()), e.id
