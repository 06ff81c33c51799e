"""What the RF-DAC's registers hold for a static code, for starting a transient in that state.

A static-code bench loads the code at the first clock edge; switching 0 -> code at t = 1 ns would kick the
shared tail-gate bias (the tails' channel charge moves when their drains rise; see PORTING.md and
analysis/M1.md) and need ~100 ns to settle. Benches that measure a *static* code therefore start the
registers in the coded state with `.ic` on each flip-flop's slave-latch nodes; the clock still runs, and
the registers reload the same value from the decoder at every edge. If the decoder disagreed with this
model, the registers would change at the first edge and the bench would see it (`check_hold`).

Register order is xschem/generate.py's: xr1..xr19 = cell enables (cells 0..18), xr20 = the shared-LSB LO
enable, xr21 = sign. In both register cells used (sky130_fd_sc_hd__dfxtp_1 and __dfxtp_4) Q follows the
slave-latch node a_891_413#; the node holding its inverse is named per cell below.
"""
from __future__ import annotations

N_LSB, N_MSB = 4, 15
N_CELLS = N_LSB + N_MSB
INVERSE_NODE = {"dfxtp_1": "a_1059_315#", "dfxtp_4": "a_1062_300#"}
REG_CELLS = ["dfxtp_1"] * (N_CELLS + 1) + ["dfxtp_4"]


def enables(code: int) -> list[int]:
    return [(code >> i) & 1 for i in range(N_LSB)] + [int((code >> 4) > k) for k in range(N_MSB)]


def register_state(code: int, sign: int) -> list[int]:
    """Q of every register for magnitude `code` (0..255) and `sign` (0 -> OUTP, 1 -> OUTN)."""
    if not 0 <= code <= 255 or sign not in (0, 1):
        raise ValueError(f"code {code} / sign {sign} out of range")
    return enables(code) + [int((code & 15) > 0), sign]


def outputs(code: int, sign: int) -> dict[str, int]:
    """The digital block's outputs (what the analog core sees) for a static code."""
    en = enables(code)
    out = {}
    for i, e in enumerate(en):
        out[f"SELP{i}"] = e & (1 - sign)
        out[f"SELPB{i}"] = 1 - (e & (1 - sign))
        out[f"SELN{i}"] = e & sign
        out[f"SELNB{i}"] = 1 - (e & sign)
    for k in range(N_MSB):
        out[f"LOEN{k}"] = en[N_LSB + k]
    out[f"LOEN{N_MSB}"] = int((code & 15) > 0)
    return out


def ic_line(code: int, sign: int, vddd: float, dut: str = "xdut", view: str = "schematic") -> str:
    """.ic for the registers. In the flat extracted netlist a register's node is named by its layout path,
    dig/xr<k>/<node> (the layout keeps the schematic's instance names: dig = xdig, xr<k> from the DEF)."""
    vals = []
    for k, (q, cell) in enumerate(zip(register_state(code, sign), REG_CELLS), 1):
        pre = f"{dut}.xdig.xr{k}." if view == "schematic" else f"{dut}.dig/xr{k}/"
        vals.append(f"v({pre}a_891_413#)={vddd * q:g}")
        vals.append(f"v({pre}{INVERSE_NODE[cell]})={vddd * (1 - q):g}")
    return ".ic " + " ".join(vals) + "\n"


def tail_current_vectors(view: str, netlist_text: str | None = None, dut: str = "xdut") -> list[list[str]]:
    """Per cell (0..18), the ngspice vectors of its tail devices' drain currents (the cell current is their
    sum). Schematic: the cell's tail and, in an MSB cell, its trim unit. Extracted (flat rfdac_core, its
    channel tracks labelled T<i> by layout/core.py): every device with drain or source on T<i> and L of the
    tail (the array's fingers, merged per gate); a cell with none is an error."""
    dev = "msky130_fd_pr__nfet_01v8[id]"
    if view == "schematic":
        out = [[f"@m.{dut}.xc{i}.xmt.{dev}"] for i in range(N_CELLS)]
        for i in range(N_LSB, N_CELLS):
            out[i].append(f"@m.{dut}.xc{i}.xmtt.{dev}")
        return out
    import re
    if netlist_text is None:
        raise ValueError("the extracted view needs the netlist text")
    m = re.search(r"^\.subckt rfdac_core\b.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not m:
        raise ValueError("extracted netlist has no subcircuit rfdac_core")
    from . import sizing
    tail = sizing.load()["unit"]["tail"]
    body = re.sub(r"\n\+", " ", m.group(0))
    groups: dict[int, list[str]] = {}
    for line in body.splitlines():
        f = line.split()
        if len(f) < 6 or not f[0].upper().startswith("X") or f[5] != f"sky130_fd_pr__{tail['model']}":
            continue
        p = dict(kv.split("=", 1) for kv in f[6:] if "=" in kv)
        if abs(float(p.get("l", "0")) - tail["L"]) > 1e-3:     # the sign pair also touches T: not a tail
            continue
        for net in (f[1], f[3]):
            mm = re.fullmatch(r"T(\d+)", net)
            if mm:
                groups.setdefault(int(mm.group(1)), []).append(f"@m.{dut}.{f[0].lower()}.{dev}")
    missing = [i for i in range(N_CELLS) if i not in groups]
    if missing:
        raise ValueError(f"extracted netlist: no tail devices found for cells {missing}")
    return [groups[i] for i in range(N_CELLS)]


def code_params(code: int, sign: int) -> str:
    return "".join(f".param b{i}={(code >> i) & 1}\n" for i in range(8)) + f".param sbit={sign}\n"


def output_nets() -> list[str]:
    """The digital block's outputs in a fixed order (top-level nets)."""
    return ([f"selp{i}" for i in range(N_CELLS)] + [f"seln{i}" for i in range(N_CELLS)]
            + [f"loen{i}" for i in range(N_MSB + 1)])
