"""Repository hygiene: build output stays out of git but nothing under tests/ is hidden; a wrong kit is refused
by name (the made-up name `nokit`)."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent


def ignored(path: str) -> bool:
    p = subprocess.run(["git", "check-ignore", "-q", "--no-index", path], cwd=REPO)
    return p.returncode == 0


@pytest.mark.parametrize("name", ["x.spef", "x.def", "x.log", "x.gds", "x.raw", "x.ext"])
def test_build_output_is_ignored_outside_tests_but_not_under_tests(name):
    if not (REPO / ".git").exists():
        pytest.fail("not a git work tree: the hygiene checks need one")
    assert ignored(f"layout/{name}") and ignored(f"build/layout/{name}")
    assert not ignored(f"tests/fixtures/{name}") and not ignored(f"tests/cases/sub/{name}")


def test_python_caches_stay_ignored_under_tests():
    assert ignored("tests/__pycache__/x.pyc") and ignored("tests/.pytest_cache/v/x")


def test_a_wrong_kit_is_refused_by_name(tmp_path):
    env = {**os.environ, "PDK_ROOT": str(tmp_path / "nokit")}
    p = subprocess.run([sys.executable, "-c", "from slate import paths; paths.pdk_root()"], cwd=REPO, env=env,
                       capture_output=True, text=True)
    assert p.returncode != 0
    err = p.stderr.strip().splitlines()
    assert len(err) == 1 and "nokit" in err[0] and "sky130A not found" in err[0]
