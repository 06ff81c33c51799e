"""Test-bench builder for the RF-DAC benches: one place that writes the bench elements around the DUT.

A deck is: includes (sizing parameters, the kit's standard cells for the full chip, the DUT netlist), the
supplies (ideal, or through a bond-wire RLC with a bounce source), IREF, the LO and clock stimulus, the
digital stimulus, the DUT instance, the 2 x 50 ohm load, and the bench's own .control text.

DUTs
  full  `rfdac` (xschem netlist: analog core + sky130_fd_sc_hd registers/decoder). Digital stimulus: the code
        pins D7..D0, SIGN (DC, or PWL changing mid-cycle). Static codes start their registers in the coded
        state (.ic, see slate/rfdac.py).
  core  `rfdac_core` (the same netlist's analog core, ~10x faster). The digital block's outputs are emulated
        by bench sources at VDDD levels: what sky130_fd_sc_hd registers and gates would drive, switching
        `T_CQ` after each clock edge with `T_EDGE` edges. Used where a figure depends on the analog core only
        (Monte Carlo weights, carry codes, LO leakage, VDDA rejection) and checked against the full chip at
        nominal in rfdac_static.

Everything here is a bench element (supplies, sources, the load); the DUT netlist is untouched.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from slate import bench, rfdac
from slate.spec import Corner

T_CQ = 0.35e-9          # register clock-to-output + gate delay (sky130_fd_sc_hd dfxtp_1 + nand, tt)
T_EDGE = 80e-12
LO_EDGE = 30e-12
FIRST_CLK = 1e-9        # first rising clock edge


@dataclass
class BondWire:
    """A bond wire and pad between the board supply and the chip pin.

    1 nH: ~1 mm of 25 um gold wire (1 nH/mm); 0.1 ohm: wire plus pad; 1 pF: pad and ESD capacitance to the
    board ground. Values typical of a wire-bonded QFN (the source's package, thesis T:2131).
    """
    l_h: float = 1e-9
    r_ohm: float = 0.1
    c_pad_f: float = 1e-12


@dataclass
class Bounce:
    """A sine on the board side of the chosen supply pins: amplitude (V) and frequency (Hz). With `shift_v`
    set, a constant shift of the pins instead (the quasi-static form: the bounce frozen at one phase)."""
    pins: tuple[str, ...]
    amp_v: float = 50e-3
    freq_hz: float = 10e6
    wire: BondWire = field(default_factory=BondWire)
    shift_v: float | None = None


def supplies(corner: Corner, bounce: Bounce | None = None) -> str:
    """Ideal supplies; with a bounce, every supply pin reaches the board through its own bond wire (the
    package), and the bounce sine rides on the board side of the chosen pins only. (With ideal analog pins
    a short between the chip's two grounds would sink the digital bounce into an ideal VSSA and hide it.)"""
    lines = []
    vals = {"VDDA": "{supply_a}", "VSSA": "0", "VDDD": "{supply_d}", "VSSD": "0"}
    for pin, v in vals.items():
        n = pin.lower()
        if bounce:
            w = bounce.wire
            if pin not in bounce.pins:
                src = v
            elif bounce.shift_v is not None:
                src = "{" + v.strip("{}") + f"{bounce.shift_v:+g}" + "}"
            else:
                src = f"SIN({v} {bounce.amp_v:g} {bounce.freq_hz:g})"
            lines += [f"{pin} {n}_brd 0 {src}",
                      f"R{pin}_bw {n}_brd {n}_w {w.r_ohm:g}",
                      f"L{pin}_bw {n}_w {n} {w.l_h:g}",
                      f"C{pin}_pad {n} 0 {w.c_pad_f:g}"]
        else:
            lines.append(f"{pin} {n} 0 {v}")
    return "\n".join(lines) + "\n"


def lo_and_clock(full: bool) -> str:
    s = (".param tlo={1/timing_f_lo}\n"
         f"VLOP lop 0 PULSE(0 {{supply_a}} 0 {LO_EDGE:g} {LO_EDGE:g} {{tlo/2-{LO_EDGE:g}}} {{tlo}})\n"
         f"VLON lon 0 PULSE({{supply_a}} 0 0 {LO_EDGE:g} {LO_EDGE:g} {{tlo/2-{LO_EDGE:g}}} {{tlo}})\n")
    if full:
        s += (".param tclk={1/timing_f_s}\n"
              f"VCLK clk 0 PULSE(0 {{supply_d}} {FIRST_CLK:g} 50p 50p {{tclk/2-50p}} {{tclk}})\n")
    return s


def _pwl(times_vals: list[tuple[float, float]]) -> str:
    return "PWL(" + " ".join(f"{t:.4g} {v}" for t, v in times_vals) + ")"


def digital_full(codes: list[tuple[int, int]], f_s: float) -> str:
    """D7..D0 and SIGN. One (code, sign) -> DC; a sequence -> sample k held from mid-cycle before edge k."""
    if len(codes) == 1:
        code, sign = codes[0]
        return rfdac.code_params(code, sign) + "".join(
            f"VD{i} d{i} 0 {{b{i}*supply_d}}\n" for i in range(8)) + "VSIGN sign 0 {sbit*supply_d}\n"
    ts = 1 / f_s
    bits = {f"d{i}": [((c >> i) & 1) for c, _ in codes] for i in range(8)}
    bits["sign"] = [s for _, s in codes]
    out = ""
    for net, seq in bits.items():
        pts = [(0.0, seq[0])]
        for k in range(1, len(seq)):
            t = FIRST_CLK + (k - 0.5) * ts              # mid-cycle before clock edge k
            pts += [(t - T_EDGE / 2, seq[k - 1]), (t + T_EDGE / 2, seq[k])]
        out += f"V{net.upper()} {net} 0 " + _pwl([(t, f'{{{v}*supply_d}}') for t, v in pts]) + "\n"
    return out


def digital_core(codes: list[tuple[int, int]], f_s: float) -> str:
    """The digital block's outputs as sources: sample 0 from t = 0, sample k >= 1 from T_CQ after clock edge k
    (edge k at FIRST_CLK + k / f_s), as the registers of the full chip would switch them."""
    seq = [rfdac.outputs(c, s) for c, s in codes]
    out = ""
    for net in seq[0]:
        vals = [o[net] for o in seq]
        if len(set(vals)) == 1:
            out += f"V{net} {net.lower()} 0 {{{vals[0]}*supply_d}}\n"
            continue
        pts = [(0.0, vals[0])]
        for k in range(1, len(vals)):
            t = FIRST_CLK + k / f_s + T_CQ
            pts += [(t, vals[k - 1]), (t + T_EDGE, vals[k])]
        out += f"V{net} {net.lower()} 0 " + _pwl([(t, f'{{{v}*supply_d}}') for t, v in pts]) + "\n"
    return out


FULL_PINS = ("lop lon clk sign d7 d6 d5 d4 d3 d2 d1 d0 calen calsel3 calsel2 calsel1 calsel0 vdda vssa vddd vssd "
             "iref outp outn vcasc sense " + " ".join(f"vt{k}" for k in range(rfdac.N_MSB)))

# Without the `cal` block: calibration off (CALEN = 0, CALSEL = 15 selects no cell), every trim unit's gate at
# VB (VT_k on the IREF net: trim code 0, the untrimmed DAC), SENSE returned to VDDA (it carries no current).
NO_CAL_FULL = ("VCALEN calen 0 0\n" + "".join(f"VCALSEL{i} calsel{i} 0 {{supply_d}}\n" for i in range(4))
               + "".join(f"RVT{k} vt{k} iref 1\n" for k in range(rfdac.N_MSB)) + "RSENSE sense vdda 1\n")
NO_CAL_CORE = ("".join(f"VCAL{k} cal{k} 0 0\nVCALB{k} calb{k} 0 {{supply_d}}\n" for k in range(rfdac.N_MSB))
               + "".join(f"RVT{k} vt{k} iref 1\n" for k in range(rfdac.N_MSB)) + "RSENSE sense vdda 1\n")


def core_pins() -> str:
    n = rfdac.N_CELLS
    sel = [f"{p}{i}" for p in ("selp", "selpb", "seln", "selnb") for i in range(n)]
    return " ".join(["lop", "lon"] + sel + [f"loen{i}" for i in range(rfdac.N_MSB + 1)]
                    + [f"cal{k}" for k in range(rfdac.N_MSB)] + [f"calb{k}" for k in range(rfdac.N_MSB)]
                    + ["vdda", "vssa", "iref", "outp", "outn", "vcasc", "sense"]
                    + [f"vt{k}" for k in range(rfdac.N_MSB)])


def deck(dut: str, corner: Corner, codes: list[tuple[int, int]], control: str, f_s: float,
         bounce: Bounce | None = None, view: str = "schematic", static_ic: bool = True, extra: str = "") -> str:
    if dut not in ("full", "core"):
        raise ValueError(f"dut must be 'full' or 'core', not {dut!r}")
    full = dut == "full"
    parts = [".include sizing_params.spice"]
    if full:
        parts.append(".include stdcells.spice")
    parts.append(".include dut.spice")
    parts.append(supplies(corner, bounce))
    parts.append("IREF vdda iref {bias_i_ref}")
    parts.append(lo_and_clock(full))
    if full:
        parts.append(digital_full(codes, f_s))
        if static_ic and len(codes) == 1:
            parts.append(rfdac.ic_line(*codes[0], corner.vddd, view=view))
            # the operating point with the registers held by .ic: plain Newton fails on most of these decks
            # after its 100 iterations and ngspice then steps gmin anyway; going straight to gmin stepping
            # takes 3 s less per deck (measured 2026-12-17: 7.5 instead of 10.4 s to the first time point)
            # and gives the same waveforms (within 1e-8 V, the print precision, where Newton had converged)
            parts.append(".option noopiter")
        parts.append(NO_CAL_FULL)
        parts.append(f"XDUT {FULL_PINS} rfdac")
    else:
        parts.append(digital_core(codes, f_s))
        parts.append(NO_CAL_CORE)
        parts.append(f"XDUT {core_pins()} rfdac_core")
    # the 2 x 50 ohm load is on the board: with bond wires (bounce benches) it returns to the board's VDDA
    rail = "vdda_brd" if bounce else "vdda"
    parts.append(f"RLP {rail} outp {{load_r_se}}\nRLN {rail} outn {{load_r_se}}")
    if extra:
        parts.append(extra)
    parts.append(control)
    return bench.resolve("\n".join(parts) + "\n", top="rfdac", view=view)


def dft(t, v, f: float, t0: float, t1: float) -> complex:
    """Complex amplitude of v at frequency f over [t0, t1) (a whole number of periods of f)."""
    import numpy as np
    m = (t >= t0 - 1e-15) & (t < t1 - 1e-15)
    return complex(2 * np.mean(v[m] * np.exp(-2j * math.pi * f * t[m])))
