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


def ic_line(code: int, sign: int, vddd: float, dut: str = "xdut") -> str:
    vals = []
    for k, (q, cell) in enumerate(zip(register_state(code, sign), REG_CELLS), 1):
        vals.append(f"v({dut}.xdig.xr{k}.a_891_413#)={vddd * q:g}")
        vals.append(f"v({dut}.xdig.xr{k}.{INVERSE_NODE[cell]})={vddd * (1 - q):g}")
    return ".ic " + " ".join(vals) + "\n"


def code_params(code: int, sign: int) -> str:
    return "".join(f".param b{i}={(code >> i) & 1}\n" for i in range(8)) + f".param sbit={sign}\n"


def output_nets() -> list[str]:
    """The digital block's outputs in a fixed order (top-level nets)."""
    return ([f"selp{i}" for i in range(N_CELLS)] + [f"seln{i}" for i in range(N_CELLS)]
            + [f"loen{i}" for i in range(N_MSB + 1)])
