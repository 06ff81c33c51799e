"""The flow benchmark's instruments (issue 11): slate.cputime charges a job the CPU seconds of its whole process
tree, keeps its exit code and logs one record; slate.flowbench makes the stage, job and deck tables from the
log and rewrites only the README's generated block; the checker's --unmet-list option; a file written again
with the same text keeps its time stamp. No timing is asserted beyond 'a busy child is charged'."""
from __future__ import annotations

import json
import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

from slate import cputime, flowbench
from slate.fsutil import write_text_atomic

REPO = Path(__file__).resolve().parent.parent
BUSY = "import time; t = time.process_time()\nwhile time.process_time() - t < 0.3: pass"


def _wrap(log: Path, *args: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "slate.cputime", "--log", str(log), *args], cwd=REPO,
                          capture_output=True, text=True)


def test_a_grandchild_is_charged_to_the_job(tmp_path):
    """The busy work runs in a grandchild (a shell starts python): its CPU is in the job's record."""
    log = tmp_path / "log.jsonl"
    p = _wrap(log, "--name", "busy", "--", "bash", "-c", f'{sys.executable} -c "{BUSY}"; true')
    assert p.returncode == 0, p.stderr
    rec = json.loads(log.read_text())
    assert rec["kind"] == "job" and rec["name"] == "busy"
    assert rec["cpu"] >= 0.25 and rec["cpu"] == pytest.approx(rec["user"] + rec["sys"])
    assert rec["wall"] >= 0.25 and len(rec["load"]) == 2


def test_exit_code_is_kept_and_a_stage_prints_progress(tmp_path):
    log = tmp_path / "log.jsonl"
    p = _wrap(log, "--stage", "2/3", "--title", "fails", "--", "bash", "-c", "exit 7")
    assert p.returncode == 7
    assert "== stage 2/3: fails" in p.stdout and "== stage 2/3 done:" in p.stdout and "exit 7" in p.stdout
    assert json.loads(log.read_text())["rc"] == 7


@pytest.mark.parametrize("args, words", [(["--stage", "4/3", "--", "true"], "1 <= n <= N"),
                                         (["--stage", "x", "--", "true"], "n/N"),
                                         (["--name", "x"], "no command"),
                                         (["--", "true"], "--name or --stage")])
def test_bad_wrapper_arguments_give_one_line_errors(tmp_path, args, words):
    p = _wrap(tmp_path / "log.jsonl", *args)
    assert p.returncode == 2 and words in p.stderr and not (tmp_path / "log.jsonl").exists()


def test_a_missing_command_is_named(tmp_path):
    p = _wrap(tmp_path / "log.jsonl", "--name", "x", "--", "no-such-command-here")
    assert p.returncode == 127 and "command not found: no-such-command-here" in p.stderr


def test_measure_matches_the_kernel_children_total():
    """An independent reading: getrusage(RUSAGE_CHILDREN) before and after agrees with wait4's figure."""
    import resource
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    u = cputime.measure([sys.executable, "-c", BUSY])
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    delta = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    assert u.rc == 0 and u.cpu >= 0.25
    assert u.cpu == pytest.approx(delta, abs=0.02)


def _log(tmp_path: Path) -> Path:
    log = tmp_path / "log.jsonl"
    t0 = time.time()
    recs = [{"kind": "stage", "name": "stage 1/2", "title": "a", "user": 90, "sys": 10, "cpu": 100, "wall": 50,
             "rc": 0, "start": t0, "cores": 2, "load": [0.5, 1.5]},
            {"kind": "stage", "name": "stage 2/2", "title": "b", "user": 30, "sys": 0, "cpu": 30, "wall": 60,
             "rc": 1, "start": t0 + 50, "cores": 2, "load": [1.0, 2.0]},
            {"kind": "job", "name": "dnl", "view": "", "cpu": 70, "wall": 40, "rc": 0, "start": t0},
            {"kind": "job", "name": "dnl", "view": "extracted", "cpu": 20, "wall": 30, "rc": 0, "start": t0 + 50},
            {"kind": "job", "name": "cal", "view": "", "cpu": 10, "wall": 5, "rc": 0, "start": t0}]
    log.write_text("".join(json.dumps(r) + "\n" for r in recs))
    return log


def test_stage_and_job_tables_sum_the_records(tmp_path):
    rows, tot = flowbench.stage_rows(flowbench.read_log(_log(tmp_path)))
    assert tot["cpu"] == 130 and tot["wall"] == 110
    assert rows[-1][0] == "total" and rows[1][-1] == "exit 1"
    jobs = flowbench.job_rows(flowbench.read_log(_log(tmp_path)))
    assert [j[0] for j in jobs] == ["dnl", "dnl (extracted)", "cal"]
    assert jobs[0][3] == "70" and jobs[0][4] == "70.0"


def test_deck_table_groups_runs_by_bench_folder(tmp_path):
    for name, cpu in (("sim/rfdac_dnl/schematic/tt/mc1001", 3.0), ("sim/rfdac_dnl/schematic/ss/mc1002", 5.0),
                      ("sim/cal/tt/trimA", 20.0)):
        d = tmp_path / name
        d.mkdir(parents=True)
        (d / "cpu.json").write_text(json.dumps({"user": cpu, "sys": 0.0, "wall": cpu}))
        (d / "deck.log").write_text(f"...\nTotal analysis time (seconds) = 1\n\nTotal elapsed time (seconds) = {cpu + 1:g} \n")
    groups, kinds = flowbench.sim_groups(tmp_path)
    assert groups[0][:4] == ["sim/cal", "1", "20", "21"]
    assert groups[1][:4] == ["sim/rfdac_dnl/schematic", "2", "8", "10"]
    assert ["sim/rfdac_dnl/schematic/mc#", "2", "8", "4.0"] in kinds


def test_readme_block_is_rewritten_between_its_markers_only(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"before\n{flowbench.README_BEGIN}\nold table\n{flowbench.README_END}\nafter\n")
    recs = flowbench.read_log(_log(tmp_path))
    flowbench.write_readme(readme, flowbench.readme_block(recs, flowbench.auto_note(recs, "abc1234")))
    text = readme.read_text()
    assert text.startswith("before\n") and text.endswith("after\n") and "old table" not in text
    assert "abc1234" in text and "2 cores" in text and "| total |" in text
    readme.write_text("no markers\n")
    with pytest.raises(flowbench.FlowError, match="wants one"):
        flowbench.write_readme(readme, "x")


def test_a_malformed_log_is_refused_by_line(tmp_path):
    log = tmp_path / "log.jsonl"
    log.write_text('{"kind": "job"}\n')
    p = subprocess.run([sys.executable, "-m", "slate.flowbench", "--log", str(log), "--stages"], cwd=REPO,
                       capture_output=True, text=True)
    assert p.returncode == 2 and "log.jsonl:1: not a slate.cputime record" in p.stderr


def test_the_unmet_list_can_be_printed_apart_with_the_same_exit_code(tmp_path):
    """make test prints the table, then its stage table, then the unmet list: --unmet-list skip / only."""
    def run(mode):
        return subprocess.run([sys.executable, "-m", "spec.check", "--results", str(tmp_path / "none"),
                               "--md", str(tmp_path / "r.md"), "--unmet-list", mode], cwd=REPO,
                              capture_output=True, text=True)
    full, skip, only = run("print"), run("skip"), run("only")
    assert full.returncode == skip.returncode == only.returncode != 0       # nothing measured: missing cells
    assert "UNMET (" in full.stdout and "UNMET (" not in skip.stdout
    assert only.stdout.startswith("UNMET (") and "cells:" not in only.stdout
    assert full.stdout == skip.stdout + only.stdout


def test_the_same_text_written_again_keeps_the_file_and_its_time(tmp_path):
    f = tmp_path / "n.spice"
    write_text_atomic(f, "x\n")
    os.utime(f, (1_000_000, 1_000_000))
    write_text_atomic(f, "x\n")
    assert f.stat().st_mtime == 1_000_000
    write_text_atomic(f, "y\n")
    assert f.read_text() == "y\n" and f.stat().st_mtime > 1_000_000
