"""Netlist xschem schematics headless (simulation and LVS forms), and check them for ideal elements.

    python -m slate.netlist [--top rfdac] [--check-ideal FILE ...]

Writes build/netlist/<top>.spice (simulation: with `mult` for the kit's mismatch) and
build/netlist/<top>_lvs.spice (LVS: the kit symbols' lvs_format), the top cell as a real .subckt.
"""
from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import tempfile
import sys
from pathlib import Path

from . import tools
from .fsutil import write_text_atomic
from .paths import BUILD, pdk_root
from .xsch import XSCHEM_DIR

NETLIST_DIR = BUILD / "netlist"
ALLOWED_X_PREFIXES = ("sky130_fd_pr__", "sky130_fd_sc_hd__")


class NetlistError(RuntimeError):
    pass


def netlist(top: str = "rfdac", lvs: bool = False, out_dir: Path = NETLIST_DIR) -> Path:
    tools.require("xschem")
    sch = XSCHEM_DIR / f"{top}.sch"
    if not sch.is_file():
        raise NetlistError(f"{sch} not found")
    out_dir.mkdir(parents=True, exist_ok=True)
    # xschem writes into a folder of this process's own (two jobs may netlist at once), removed afterwards
    tmp = Path(tempfile.mkdtemp(prefix=f".{top}{'_lvs' if lvs else ''}.", dir=out_dir))
    try:
        return _netlist(top, lvs, out_dir, sch, tmp)
    finally:
        shutil.rmtree(tmp, ignore_errors=True)


def _netlist(top: str, lvs: bool, out_dir: Path, sch: Path, tmp: Path) -> Path:
    tcl = f"set top_subckt 1; set lvs_netlist {1 if lvs else 0}; append XSCHEM_LIBRARY_PATH :{XSCHEM_DIR}"
    cmd = ["xschem", "-n", "-s", "-q", "-x", "-r", "--rcfile",
           str(pdk_root() / "libs.tech" / "xschem" / "xschemrc"), "-o", str(tmp), "--tcl", tcl, str(sch)]
    env = {**os.environ, "HOME": os.environ.get("HOME", "/tmp")}
    p = subprocess.run(cmd, cwd=XSCHEM_DIR, capture_output=True, text=True, env=env)
    log = p.stdout + p.stderr
    write_text_atomic(out_dir / f"{top}{'_lvs' if lvs else ''}.xschem.log", log)
    # exit 10 = ERC warnings (e.g. a register's unused Q_N); any 'Error:' line is fatal
    errors = [l for l in log.splitlines() if l.startswith("Error")]
    if p.returncode not in (0, 10) or errors or not (tmp / f"{top}.spice").is_file():
        raise NetlistError(f"xschem netlisting of {sch.name} failed (exit {p.returncode}): "
                           f"{errors[0] if errors else log.strip().splitlines()[-1:]}")
    text = (tmp / f"{top}.spice").read_text()
    # make the top a real subcircuit (xschem leaves it commented)
    text = re.sub(rf"^\*\*\.subckt {top}\b(.*\n)((?:\*\+.*\n)*)",
                  lambda m: f".subckt {top}{m.group(1)}" + m.group(2).replace("*+", "+"), text, count=1, flags=re.M)
    text = re.sub(r"^\*\*\.ends\s*$", ".ends", text, count=1, flags=re.M)
    if not re.search(rf"^\.subckt {top}\b", text, re.M):
        raise NetlistError(f"top subcircuit {top} not found in the xschem netlist")
    # unchanged text leaves the file and its time as they were, so what was built from it stays fresh
    return write_text_atomic(out_dir / f"{top}{'_lvs' if lvs else ''}.spice", text)


def subckt_ports(text: str, name: str) -> list[str]:
    m = re.search(rf"^\.subckt {name}\b(.*?)(?=^[^+])", text, re.M | re.S)
    if not m:
        raise NetlistError(f"subckt {name} not found")
    return " ".join(l.lstrip("+") for l in m.group(1).splitlines()).split()


def ideal_elements(text: str, top: str) -> list[str]:
    """Lines inside the `top` hierarchy that are not kit devices, kit standard cells or our own subcircuits.

    Every element of a signed-off block must be a subcircuit instance ('X') of sky130_fd_pr__*, of
    sky130_fd_sc_hd__*, or of a subcircuit defined in the same netlist. Anything else -- B/E/F/G/H sources,
    V/I sources, ideal R/C/L, S/W switches, XSPICE 'A' models, OSDI 'N' devices (Verilog-A), bare 'M' or 'D'
    with their own models -- is reported, as is '.include' of anything or a '.model' card.
    """
    lines = []
    for raw in text.splitlines():
        if lines and raw.startswith("+"):
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    defined = {l.split()[1] for l in lines if l.lower().startswith(".subckt")}
    if top not in defined:
        raise NetlistError(f"top subcircuit {top} not defined")
    bad = []
    inside = False
    for l in lines:
        s = l.strip()
        low = s.lower()
        if not s or s.startswith("*"):
            continue
        if low.startswith(".subckt"):
            inside = True
            continue
        if low.startswith(".ends"):
            inside = False
            continue
        if low.startswith((".include", ".lib", ".model", ".param", ".control", ".option", ".func", ".temp")):
            bad.append(f"directive in the block netlist: {s[:80]}")
            continue
        if not inside:
            if low.startswith(".end"):
                continue
            bad.append(f"element outside any subcircuit: {s[:80]}")
            continue
        kind = s[0].upper()
        if kind != "X":
            bad.append(f"ideal/non-kit element '{kind}': {s[:80]}")
            continue
        toks = [t for t in s.split() if "=" not in t]
        sub = toks[-1]
        if not (sub.startswith(ALLOWED_X_PREFIXES) or sub in defined):
            bad.append(f"instance of unknown subcircuit {sub}: {s[:80]}")
    return bad


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="slate.netlist")
    ap.add_argument("--top", default="rfdac")
    ap.add_argument("--check-ideal", nargs="*", type=Path, help="only check these netlists for ideal elements")
    a = ap.parse_args(argv)
    try:
        files = a.check_ideal if a.check_ideal else [netlist(a.top), netlist(a.top, lvs=True)]
        rc = 0
        for f in files:
            bad = ideal_elements(Path(f).read_text(), a.top)
            if bad:
                rc = 1
                print(f"FAIL {f}: {len(bad)} element(s) that are not kit devices, kit cells or own subcircuits:")
                for b in bad[:20]:
                    print(f"  {b}")
            else:
                print(f"ok   {f}: only kit devices, sky130_fd_sc_hd cells and own subcircuits inside '{a.top}'")
        return rc
    except NetlistError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    raise SystemExit(main())
