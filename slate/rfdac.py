"""What the RF-DAC's registers hold for a static code, for starting a transient in that state.

A static-code bench loads the code at the first clock edge; switching 0 -> code at t = 1 ns would kick the
shared tail-gate bias (the tails' channel charge moves when their drains rise; see PORTING.md and
analysis/M1.md) and need ~100 ns to settle. Benches that measure a *static* code therefore start the
registers in the coded state with `.ic` on each flip-flop's slave-latch nodes; the clock still runs, and
the registers reload the same value from the decoder at every edge. If the decoder disagreed with this
model, the registers would change at the first edge and the bench would see it (`check_hold`).

Register order is xschem/generate.py's: xr1..xr19 = SELP0..18, xr20..xr38 = SELN0..18, xr39..xr54 = LOEN0..15.
The sky130_fd_sc_hd__dfxbp_1 slave latch: Q follows node a_891_413#, a_1059_315# is its inverse.
"""
from __future__ import annotations

N_LSB, N_MSB = 4, 15


def register_state(code: int, sign: int) -> list[int]:
    """Q of every register for magnitude `code` (0..255) and `sign` (0 -> OUTP, 1 -> OUTN)."""
    if not 0 <= code <= 255 or sign not in (0, 1):
        raise ValueError(f"code {code} / sign {sign} out of range")
    en = [(code >> i) & 1 for i in range(N_LSB)] + [int((code >> 4) > k) for k in range(N_MSB)]
    selp = [e & (1 - sign) for e in en]
    seln = [e & sign for e in en]
    loen = [int((code >> 4) > k) for k in range(N_MSB)] + [int((code & 15) > 0)]
    return selp + seln + loen


def ic_line(code: int, sign: int, vddd: float, dut: str = "xdut") -> str:
    vals = []
    for k, q in enumerate(register_state(code, sign), 1):
        vals.append(f"v({dut}.xdig.xr{k}.a_891_413#)={vddd * q:g}")
        vals.append(f"v({dut}.xdig.xr{k}.a_1059_315#)={vddd * (1 - q):g}")
    return ".ic " + " ".join(vals) + "\n"


def code_params(code: int, sign: int) -> str:
    return "".join(f".param b{i}={(code >> i) & 1}\n" for i in range(8)) + f".param sbit={sign}\n"


def register_nets() -> list[str]:
    return ([f"selp{i}" for i in range(N_LSB + N_MSB)] + [f"seln{i}" for i in range(N_LSB + N_MSB)]
            + [f"loen{i}" for i in range(N_MSB + 1)])
