"""Run ngspice decks, with corners and fixed-seed Monte Carlo.

A deck is built from a bench body plus a header that this module writes: the trimmed kit library at the
corner's process (the `_mm` section when a Monte Carlo seed is given), `.option seed`, temperature and the
corner's supplies as parameters `supply_a`/`supply_d` (not `vdda`: ngspice substituted a parameter of a
node's name into subcircuit ports, silently). Runs go into their own folder under build/ with the kit's
spinit as `.spiceinit`. A run that ngspice reports as failed raises `SimError` with the log's error line.
Each run folder also gets `cpu.json`: the CPU seconds (user, sys) the kernel charged to that ngspice process
and its wall seconds, for the flow benchmark (`make flow-bench`).
"""
from __future__ import annotations

import json
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from . import cputime, pdk, provenance
from .spec import Corner

_ERR = re.compile(r"^(?:.*\berror\b.*|.*\bfatal\b.*|.*simulation\(s\) aborted.*|.*timestep too small.*|"
                  r".*singular matrix.*|.*could not find.*|.*unknown subckt.*|.*no such vector.*)$",
                  re.IGNORECASE | re.MULTILINE)
# lines that contain the word "error" but are benign
_BENIGN = re.compile(r"(errors? *= *0|no errors|warning)", re.IGNORECASE)


# the kit needs HSPICE compatibility ('hsa', the kit's own spinit setting), given on the command line
NGSPICE_ARGS = ["-D", "ngbehavior=hsa", "-b", "-o", "deck.log", "-r", "deck.raw"]


class SimError(RuntimeError):
    pass


def cores() -> int:
    """CPUs this process may run on (affinity, not the machine's total)."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return os.cpu_count() or 1


def jobs_default() -> int:
    try:
        return max(1, int(os.environ.get("SLATE_JOBS", "0")) or cores())
    except ValueError:
        return cores()


def header(corner: Corner, seed: int | None = None, title: str = "slate-carrier bench", klu: bool = True) -> str:
    lines = [f"* {title} | corner {corner.name} ({corner.process}, {corner.temp_c} C, "
             f"VDDA {corner.vdda} V, VDDD {corner.vddd} V)" + (f" | MC seed {seed}" if seed is not None else ""),
             pdk.lib_line(corner.process, mismatch=seed is not None),
             f".temp {corner.temp_c}",
             f".param supply_a={corner.vdda} supply_d={corner.vddd}"]
    if klu:     # KLU: measured 1.7x faster than Sparse 1.3 on the RF-DAC's registers; .noise does not support it
        lines.append(".option klu")
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    return "\n".join(lines) + "\n"


@dataclass
class Run:
    name: str            # e.g. "char/nfet_L1.0/tt"
    deck: str            # body (without header)
    corner: Corner
    seed: int | None = None
    klu: bool = True


SLOTS_DIR = Path(os.environ.get("SLATE_SLOTS", "/tmp")) / f"slate-ngspice-slots-{os.getuid()}"


class _Slot:
    """Machine-wide simulation slots, `jobs_default()` of them (one lock file each, fcntl): every ngspice run
    holds one (it runs one thread), so benches that run side by side (make -j) share the cores instead of each
    starting one simulator per core. Released on exit, also when the process dies."""

    def __init__(self):
        self.held = None

    def __enter__(self):
        import fcntl
        SLOTS_DIR.mkdir(parents=True, exist_ok=True)
        n = jobs_default()
        # the gate makes the queue first come, first served: whoever holds it takes the next slot to free up
        with open(SLOTS_DIR / "gate.lock", "w") as gate:
            fcntl.flock(gate, fcntl.LOCK_EX)
            while True:
                for i in range(n):
                    f = open(SLOTS_DIR / f"slot{i}.lock", "w")
                    try:
                        fcntl.flock(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
                        self.held = f
                        return self
                    except OSError:
                        f.close()
                time.sleep(0.2)

    def __exit__(self, *exc):
        if self.held is not None:
            self.held.close()
            self.held = None


def run(r: Run, root: Path) -> Path:
    """Run one deck in a machine-wide slot; returns its run folder (holding deck, log and whatever the deck
    wrote)."""
    with _Slot():
        return _run(r, root)


# ngspice 45 draws TRNOISE from a generator that neither `.option seed` nor `set rndseed` reaches (two runs of
# one deck differ): every random draw of the project must be seeded, so a deck with one is refused before it
# runs. Seeded noise is a PWL written from a seeded numpy draw (benches/cmp tn_source) or trrandom.
_UNSEEDED = re.compile(r"^[^*].*\btrnoise\s*\(", re.IGNORECASE | re.MULTILINE)


def _run(r: Run, root: Path) -> Path:
    if shutil.which("ngspice") is None:
        raise SystemExit("error: required tool 'ngspice' not found on PATH: ngspice 45 (simulator)")
    if _UNSEEDED.search(r.deck):
        raise SimError(f"{r.name}: TRNOISE is not seeded in ngspice 45: write the noise as a seeded draw "
                       "(a PWL from a seeded numpy draw, or trrandom)")
    d = Path(root) / r.name
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    # one thread per run: parallelism comes from running decks side by side (OpenMP threads spin while they
    # wait, which costs CPU time without shortening a run that shares its cores with others)
    init = pdk.spinit_text() + "set num_threads=1\n"
    (d / ".spiceinit").write_text(init)
    deck = d / "deck.spice"
    text = header(r.corner, r.seed, r.name, r.klu) + r.deck.rstrip() + "\n.end\n"
    deck.write_text(text)
    provenance.write_run_record(d, text)     # the corner and the hashes of the files ngspice is about to read
    with open(d / "stdout.txt", "w") as out, open(d / "stderr.txt", "w") as err:
        u = cputime.measure(["ngspice", *NGSPICE_ARGS, deck.name], cwd=d, stdout=out, stderr=err)
    (d / "cpu.json").write_text(json.dumps({"user": u.user, "sys": u.sys, "wall": u.wall, "rc": u.rc,
                                            "threads": 1}) + "\n")
    log = ""
    for f in ("deck.log", "stdout.txt", "stderr.txt"):
        if (d / f).is_file():
            log += (d / f).read_text(errors="replace")
    bad = [m.group(0).strip() for m in _ERR.finditer(log) if not _BENIGN.search(m.group(0))]
    if bad:
        raise SimError(f"{r.name}: ngspice reported: {bad[0]} (see {d})")
    if "SLATE_DONE" not in log:
        raise SimError(f"{r.name}: deck did not reach its end marker (see {d})")
    return d


def run_many(runs: list[Run], root: Path, label: str, jobs: int | None = None) -> dict[str, Path]:
    """Run decks in parallel, printing progress 'label: n/N name (s)'."""
    jobs = jobs or jobs_default()
    out: dict[str, Path] = {}
    n = len(runs)
    t0 = time.time()
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        futs = {ex.submit(run, r, root): r for r in runs}
        for i, f in enumerate(as_completed(futs), 1):
            r = futs[f]
            out[r.name] = f.result()
            print(f"  [{label}] {i}/{n} {r.name} ({time.time() - t0:.1f} s)", file=sys.stderr, flush=True)
    return out


END_MARKER = "echo SLATE_DONE"
