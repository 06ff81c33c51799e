# PORTING.md — from the 65 nm source to SKY130

Source of the architecture: `../shared/refs/000_bf3025a56c17cd16.txt` (the thesis, cited below as
**T:line**). A second RF-DAC thesis, `../shared/refs/001_c0cccb3527a17f47.txt` (cited **U:line**), is used only
as a cross-check of the unit-cell idea (a digitally switched current source under its own LO quad,
U:635–642, cells summed in parallel, U:654). Our figures are not retyped here: they are produced by
`make hand` (analysis/hand.py) and live in `analysis/sizing.json`; this file names them by their key.

## What is kept

| Source (thesis) | Kept as |
|---|---|
| Unit cell = switched tail current source + sign-steering pair stacked on it (the pair is the tail's cascode) + its own double-balanced LO quad; cells summed at the output (T:1668, T:1708, Fig. 6.1/6.7 at T:1842–1848) | same topology, `unit.tail`, `unit.sign`, `unit.quad` |
| 8-bit magnitude + sign; 4 binary LSB cells + 4 thermometer MSBs as 15 unary cells (T:1686, T:1692) | same (`architecture`) |
| Binary LSB weights built from parallel unit cells (T:1878) | every cell, LSB *and* MSB, is `mult` × the unit devices (tail, sign and quad), so current density and Vds are identical in all cells |
| Idle cell draws no current; its LO driver stops (T:1670, T:1694, T:1896, T:1926) | same |
| Sooch high-swing cascode mirror with two input branches (T:1826–1838, eq. 6.14/6.15) | same topology; the M5 triode ratio generalised from eq. 6.12 (T:1812) to a chosen tail Vds (`eq_sooch_ratio` in hand.py) and checked in simulation as T:1816 asks (bench `unit_dc`) |
| LO drivers: one inverter chain per MSB cell, one shared by the LSB cells, gated by the cell's enable (T:1926, T:1932) | same, and all 16 are one drawn design so the LSB group's LO phase equals the MSB cells' (a 24° difference cost 1.7 LSB DNL at the major carry) |
| Registers of two latches synchronise the cells (T:1696, T:1944) | 21 sky130_fd_sc_hd flip-flops (cell enables, shared-LSB LO enable, sign) and a nand/inverter pair per cell side, instantiated from the kit (brief); the source's custom differential latch (T:1946) is not ported |
| Thermometer encoder synthesised from HDL (T:1684, T:1692) | Verilog + Yosys onto sky130_fd_sc_hd |
| Common-centroid layout with dummies (T:1868–1878, Fig. 6.11) | unary cells in common centroid with a dummy ring (layout issue) |

## What changes, and why

1. **Node: the source's 65 nm CMOS → SKY130 (sky130_fd_pr 1.8 V devices).** The source uses 65 nm thin-oxide
   devices at 1.2 V and 2.5 V thick-oxide devices (T:1700–1702). We use `nfet_01v8`, `nfet_01v8_lvt` and
   `pfet_01v8` only (brief). Lengths grow from 120 nm/280 nm (Table 6.1, T:1854–1858) to the kit's 150 nm
   minimum for switches and 0.5–2 µm for the analog devices, chosen from characterisation, not scaled.

2. **fT.** The 65 nm devices switch comfortably at 2.4–2.6 GHz (T:1652, Table 5.1 at T:1637). SKY130's
   1.8 V nfet at L = 0.15 µm has an fT of tens of GHz in the gm/Id range we use, and only a few GHz at
   L ≥ 0.5 µm (`make hand`, characterisation table; `quad.ft_GHz`). Hence: the LO quad uses the low-Vt device
   at minimum length; the sign pair, which carries only baseband current (the LO is in the quad), may be long;
   the LO is 1.0 GHz and the sample rate 250 MS/s (brief), not 2.62 GHz / 860–870 MS/s (T:1652, T:1637).

3. **Supply and headroom: one 1.8 V supply each for the analog and the digital part.** The source runs
   the analog blocks at up to 1.5 V and returns the quad drains to a separate, higher output supply through an
   external LC tank, using thick-oxide quads (T:1848). We have one 1.8 V VDDA for the whole analog part: the
   loads return to VDDA and the stack (tail + sign/cascode + quad) must fit under VDDA minus the output swing.
   The output swing is small (100 Ω differential load, a few mA), so the stack fits at every corner; the
   headroom table of `make hand` gives the margins. The thick-oxide quad is replaced by the 1.8 V low-Vt nfet
   (its gate swings rail-to-rail at 1.8 V, within the device's rating).

4. **Load: external LC tank → 100 Ω differential (2 × 50 Ω to VDDA).** The source converts current to
   voltage in an off-chip LC tank that also band-pass filters (T:1684, T:2143). The brief specifies a
   100 Ω differential load; it belongs to the benches, not to the block. Full scale is therefore set by
   P = R_se (2 I_FS/π)² with R_se = 50 Ω (`eq_fundamental`), not by a tank's voltage swing; the source's
   +16 dBm (T:2218) needs hundreds of mW and a high-voltage output supply that we do not have, and the brief
   asks for −6 dBm.

5. **LO coupling: AC (MIM caps, V_LODC, tri-state parking) → DC, rail-to-rail CMOS.** The source couples
   each LO driver to its quad through 1.8 pF MIM capacitors and parks an idle driver's tri-state output at
   V_dd,LO/2 so the coupled DC level does not drift (T:1932–1940). With a 1.8 V LO driver on the same VDDA
   as the quad, the driver can drive the quad gates directly: no coupling capacitors (area), no DC-level drift
   and nothing to park at mid-supply. An idle driver parks its outputs high (NAND gating, as T:1932), so the
   quad of an idle cell keeps a defined source voltage and the cell restarts without a transient. The last
   stage is skewed (fall slower than rise, `lo_driver.tf_over_tr`) so the LOP/LON crossing sits above
   mid-supply and the quad never opens both sides (`eq_crossing`).

6. **Bias distribution: one Sooch bias for the whole DAC, tail gates static; the cell is switched at its
   sign/cascode gates.** The source switches the gates of both the tail and the sign pair between the bias
   and ground with transmission gates and pull-downs (T:1846, Fig. 6.8), and gives each MSB cell its own bias
   block with dummy-gate decoupling (T:1882, T:1892). Switching the large tail gate charges it from the bias
   node at every code change; the source sees the resulting envelope dips (T:1900), and per-cell bias blocks
   add their own mismatch to each MSB cell's current, which is what the untrimmed DNL row measures. We keep
   the tail gate at its bias permanently and switch the cell on and off with the sign pair's gates (the
   source's serial transmission gate to the cascode bias and parallel pull-down, T:1846): with both sign gates
   low the tail's drain collapses and the cell carries no current, so current still falls with code and the
   tail source is still digitally switched. One shared mirror means the static current of every cell comes
   from the same reference, so no per-cell mirror error enters DNL. The switching still moves charge: the
   tails' channel charge into VB and the sign gates' charge out of VCASC. The bias therefore runs at IREF = 8
   unit currents and carries MOS decoupling on both nodes, sized from that charge; the sign pair is
   minimum length so its gate charge is small. The remaining dynamic error is reported in analysis/M1.md.

7. **Resolution and matching target.** The source runs 9 bits (8 + sign) behind a ΔΣ modulator and a mismatch
   shaper (T:1444, T:1464, T:1521) and sizes nothing for static DNL. We keep 8 + sign bits but have neither
   (item 8), so the unit tail is sized from a static matching target: the DNL row at the carry codes
   (σ_DNL = √31 σ_u, `eq_dnl_sigma`) with the kit's Pelgrom slope read from its model files. The cascode's Vth
   mismatch moving the tail's Vds is part of the budget; the bench `unit_dc` confirms the hand σ_u (with 200
   samples it agrees within 1 %).

8. **Omitted: the ΔΣ modulator, the upsampler/clock-domain converter and the mismatch shaper.** The source
   needs them to reach its spectral-mask requirements at 2.4 GHz with an 8-bit core (T:1444, T:1464,
   T:1521, T:1684). The brief asks for an 8-bit magnitude RF-DAC at 250 MS/s held against static (DNL/INL)
   and single-tone rows; there is no emission mask in our table. Dropping them removes the redundant cells the
   element selection needs (T:1880) and leaves a plain segmented DAC whose INL is instead corrected by the
   4-bit trim of each MSB cell and the comparator calibration (brief requirement 3), which the source does
   not have.

9. **Omitted: the LO frequency divider, the I/Q pair and the bias current DAC.** The source derives I/Q LO
   from a 2× input with a divide-by-2 (T:1988), has two RF-DACs for I/Q, and scales power with a 5-bit bias
   DAC (T:1970). The brief takes LO at 1.0 GHz directly and a reference current `IREF` as an input; I/Q with
   a divide-by-2 and the bias DAC are the next release (brief, last paragraph).

10. **Ground bounce.** The source suffered from ground bounce and clock feed-through in silicon (T:2072,
    T:2236, T:2256, T:2294). We keep VSSA/VSSD and VDDA/VDDD separate everywhere, test bounce through a
    bond-wire RLC (spec row `bounce_spur`), and the brief plants an analog/digital ground short as a fault that
    LVS and the bounce row must catch.

11. **Layout: one current-source array instead of a current source inside every cell.** The source draws each
    MSB unit cell with its output-branch devices around a common symmetry axis, dummy fingers beside them, the
    switches at the sides, each cell in its own deep-n-well p-well, and the binary LSB cells in common centroid
    (T:1868–1878, Fig. 6.10/6.11). We separate the matching-critical part from the switching part, as
    current-steering DACs of this size usually do: every tail device (15 × 16 MSB, 1+2+4+8 LSB and the bias's two
    reference mirrors) sits in one array in which each MSB cell has two devices in every row at mirrored
    columns (its centroid is the array centre in x and y) and the LSB cells and the references sit on the centre
    line, ringed by dummies (`layout/tails.py`); the sign pairs, quads and gate switches of each cell, with its
    own LO driver, form a switch column. One array cancels gradients across *all* cells, which a per-cell axis
    does not; the per-cell p-wells are not used (SKY130's deep n-well costs ~3 µm of ring per well; the
    substrate is the analog ground and only the digital block and the comparator get deep n-wells, below).
    The dummies are in the schematic (`XDUM`), because netgen keeps shorted devices in LVS.

12. **Isolation and shielding.** The source names ground bounce, substrate noise and LO feed-through as the
    limits of its silicon and asks for deep n-wells, more decoupling and shielded LO and clock wires
    (T:2072, T:2236, T:2294). Here: the digital block (OpenROAD) and the comparator each sit in a deep n-well
    (the comparator inside p+ and n-well guard rings); every LO wire — the LO input bus and each driver's output
    to its quads — runs between grounded lines on its own layer, checked from the GDS by `make layoutcheck`; each
    LO driver's enable is re-buffered on VDDA (a digital-supply bounce on the enable moved the LO edges: a
    −54 dBc spur through that path alone, found in simulation).

## Numbers that moved, where to find ours

| Quantity | Source | Ours |
|---|---|---|
| LO / carrier | up to 2.62 GHz (T:1637) | 1.0 GHz (brief) → `timing.f_lo` |
| Sample rate | 500–870 MS/s (T:1637) | 250 MS/s (brief) → `timing.f_s` |
| Unit devices | Table 6.1 (T:1854–1858) | `unit.*` in analysis/sizing.json |
| Sooch M5 | W/L = 1/3 of the others (eq. 6.12, T:1812) | `bias.M5` from `eq_sooch_ratio` at the chosen tail Vds |
| LO coupling cap | 1.8 pF MIM per phase (T:1940) | none (DC coupled) |
| Full scale | +16 dBm into an LC tank (T:2218) | `make hand` → "Full scale" (brief row ≥ −6 dBm) |
