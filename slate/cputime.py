"""CPU and wall time of a command, from the process itself: user + sys of it and every descendant it waited for
(the kernel's rusage of the child, os.wait4), and the wall seconds it ran.

As a wrapper the Makefile puts before a bench, a layout or a stage of `make test` when FLOW_LOG is set:

    python -m slate.cputime --log build/flow/test.jsonl --name dnl --view schematic -- python -m benches...
    python -m slate.cputime --log build/flow/test.jsonl --stage 2/4 --title "post-layout" -- make ...

Each run appends one JSON line {kind, name, view, user, sys, cpu, wall, rc, start, cores, load} to the log
(load: the 1-minute load average when it started and ended); a stage also
prints `== stage n/N: title` when it starts and `== stage n/N done: wall, CPU` when it ends. The wrapper exits
with the command's exit code. `slate.flowbench` makes the tables.
"""
from __future__ import annotations

import argparse
import fcntl
import json
import os
import signal
import subprocess
import sys
import time
from dataclasses import asdict, dataclass
from pathlib import Path


@dataclass
class Usage:
    rc: int
    user: float      # s, user CPU of the process and its waited-for descendants
    sys: float       # s, system CPU, likewise
    wall: float      # s

    @property
    def cpu(self) -> float:
        return self.user + self.sys


def measure(cmd: list[str], **popen) -> Usage:
    """Run cmd to its end; its exit code with the CPU seconds the kernel charged to it and its descendants."""
    t0 = time.monotonic()
    p = subprocess.Popen(cmd, **popen)
    try:
        while True:
            try:
                _, status, ru = os.wait4(p.pid, 0)
                break
            except InterruptedError:
                continue
    except KeyboardInterrupt:
        p.send_signal(signal.SIGINT)
        p.wait()
        raise
    p.returncode = os.waitstatus_to_exitcode(status)     # reaped here: tell Popen, so it does not wait again
    return Usage(p.returncode, ru.ru_utime, ru.ru_stime, time.monotonic() - t0)


def append(log: Path, record: dict) -> None:
    """One JSON line, appended under a lock (several wrappers write the same log side by side)."""
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "a") as f:
        fcntl.flock(f, fcntl.LOCK_EX)
        f.write(json.dumps(record) + "\n")
        f.flush()


def _fmt_s(s: float) -> str:
    return f"{s:.0f} s" if s >= 10 else f"{s:.1f} s"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="slate.cputime", description=__doc__.splitlines()[0])
    ap.add_argument("--log", type=Path, required=True, help="JSON-lines log to append the figures to")
    ap.add_argument("--name", default=None, help="what ran (a make target)")
    ap.add_argument("--view", default="", help="schematic or extracted, where the target has a view")
    ap.add_argument("--stage", default=None, metavar="n/N", help="a stage of make test: print its progress")
    ap.add_argument("--title", default="", help="the stage's title")
    ap.add_argument("cmd", nargs=argparse.REMAINDER)
    a = ap.parse_args(argv)
    cmd = a.cmd[1:] if a.cmd[:1] == ["--"] else a.cmd
    if not cmd:
        ap.error("no command given (put it after --)")
    if a.stage is not None:
        try:
            n, total = (int(x) for x in a.stage.split("/"))
            if not 1 <= n <= total:
                raise ValueError
        except ValueError:
            ap.error(f"--stage wants n/N with 1 <= n <= N, not '{a.stage}'")
    if a.name is None and a.stage is None:
        ap.error("give --name or --stage")
    name = a.name or f"stage {a.stage}"
    if a.stage:
        print(f"== stage {a.stage}: {a.title} ({time.strftime('%H:%M:%S')})", flush=True)
    start, load0 = time.time(), os.getloadavg()[0]
    try:
        u = measure(cmd)
    except FileNotFoundError:
        print(f"error: slate.cputime: command not found: {cmd[0]}", file=sys.stderr)
        return 127
    rec = {"kind": "stage" if a.stage else "job", "name": name, "view": a.view, "title": a.title,
           **asdict(u), "cpu": u.cpu, "start": start, "cores": len(os.sched_getaffinity(0)),
           "load": [round(load0, 2), round(os.getloadavg()[0], 2)]}
    append(a.log, rec)
    if a.stage:
        print(f"== stage {a.stage} done: {_fmt_s(u.wall)} wall, {_fmt_s(u.cpu)} CPU"
              + ("" if u.rc == 0 else f", exit {u.rc}") + f" ({time.strftime('%H:%M:%S')})", flush=True)
    return u.rc


if __name__ == "__main__":
    raise SystemExit(main())
