"""Synthesise rtl/rfdac_dec.v onto sky130_fd_sc_hd with Yosys (rtl/synth.tcl) -> build/rtl/rfdac_dec_gl.v.

    python -m rtl.synth
"""
from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from slate import tools  # noqa: E402
from slate.fsutil import write_text_atomic  # noqa: E402
from slate.paths import BUILD, REPO, pdk_root  # noqa: E402

OUT = BUILD / "rtl" / "rfdac_dec_gl.v"
LOG = BUILD / "rtl" / "synth.log"


def liberty() -> Path:
    return pdk_root() / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"


def main() -> int:
    tools.require("yosys")
    OUT.parent.mkdir(parents=True, exist_ok=True)
    # this process's own temporary files (two jobs may synthesise at once); the netlist replaces OUT only
    # when it differs (write_text_atomic), so a reader never sees it half-written or touched for nothing
    tmp = OUT.with_name(f".{OUT.name}.{os.getpid()}.tmp")
    log_tmp = LOG.with_name(f".{LOG.name}.{os.getpid()}.tmp")
    env = {**os.environ, "LIBERTY": str(liberty()), "OUT": str(tmp), "TMPDIR": "/tmp", "TERM": "xterm"}
    with open(log_tmp, "w") as log:
        p = subprocess.run(["yosys", "-c", "rtl/synth.tcl"], cwd=REPO, env=env, stdout=log, stderr=subprocess.STDOUT)
    os.replace(log_tmp, LOG)
    if p.returncode != 0 or not tmp.is_file():
        tmp.unlink(missing_ok=True)
        print(f"error: yosys failed (exit {p.returncode}); see {LOG}", file=sys.stderr)
        return 1
    write_text_atomic(OUT, tmp.read_text())
    tmp.unlink()
    text = LOG.read_text()
    cells = [l for l in text.splitlines() if "Number of cells" in l or "Chip area" in l]
    print(f"synthesised rtl/rfdac_dec.v -> {OUT.relative_to(REPO)} ({'; '.join(c.strip() for c in cells[-2:])})")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
