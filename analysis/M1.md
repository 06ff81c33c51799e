# Milestone 1 — review of the specification table from hand analysis

Date: 2026-12-16. Inputs: `../shared/refs/brief.txt` (specification of record), `analysis/hand.py`
(equations in sympy, device data from the kit's model files and from `analysis/characterize.py`), and the
bench `benches/unit_dc` that checks the hand numbers in ngspice. Reproduce every number below with

    make hand            # derivations, headroom/power/area tables, sizing table, spec table
    make design-checks   # unit_dc bench at tt/ss/ff with 30 fixed MC seeds, held against analysis/checks.toml

The figures quoted here are the M1 record (a snapshot of `make hand` on this date); the live numbers are
whatever `make hand` prints, and `analysis/sizing.json` is regenerated from it (`make hand-check` fails when
they differ). After this review the limits were frozen in `spec/M1.lock.json` (withdrawn since: see the note
below); `tests/test_spec.py` and the
spec checker fail if `spec/spec.toml` differs from it.

Corners (spec/spec.toml): tt 27 °C 1.80 V; ss 85 °C 1.71 V; ff −40 °C 1.89 V (both supplies ±5 %, each
extreme paired with the temperature that makes it worse). MC: 30 fixed seeds from 1001, kit `*_mm` sections.

> **Withdrawn 2026-12-17 (issue 10).** The project's rule is now that a limit never changes: every limit
> equals the brief's figure, whatever the brief allows. The amplitude-range revision below (48 → 47.0 dB) and
> the M1 lock are gone; `amp_range` runs against 48.0 dB again. The analysis of that section is kept as the
> history of the row: it is the first recorded attempt on it in the unmet list (`spec/unmet.toml`), where
> every cell of the row that misses 48 dB stands with its best figure.

## Outcome at M1 (history): 13 rows confirmed, 1 revised (the revision is withdrawn)

| Row | Brief | Limit after M1 | Hand analysis at M1 (worst corner) | Decision |
|---|---|---|---|---|
| Full-scale output | ≥ −6 dBm | ≥ −6 dBm | unit 22 µA × 255 → ideal −1.95 dBm; sized for 3 dB margin + 1 dB implementation loss | confirmed |
| Amplitude range | 48 dB | **≥ 47.0 dB** | ideal 20log10(255) = 48.13 dB; 3.5σ code-1 error → 47.84 dB | **revised** |
| DNL | ≤ 0.5 LSB | ≤ 0.5 LSB | σ_DNL(carry) 0.053 LSB → worst of 30 × 15 carries ≈ 0.19 LSB | confirmed |
| INL after trim | ≤ 1 LSB | ≤ 1 LSB | untrimmed σ_INL 0.076 LSB (worst ≈ 0.27 LSB); trim ±0.47 LSB in 1/16-LSB steps | confirmed |
| LO leakage | ≤ −35 dBc | ≤ −35 dBc | feed-through estimate −56.5 dBc (quads' Cgd × their mismatch) | confirmed |
| Bounce spur | ≤ −50 dBc | ≤ −50 dBc | VDDD reaches the cells only through the switch controls (TG gates, LO-gating enables); VDDA/VSSA separate | confirmed (bench in issue 4) |
| Power at full scale | ≤ 25 mW | ≤ 25 mW | 20.39 mW (ff): output branch 10.6, LO chains 8.9, registers/decoder 0.6, bias 0.25 | confirmed, margin 18 % (thin) |
| Power at code 1 | ≤ 30 % | ≤ 30 % | 9.0 % (ff): bias + the shared LSB LO chain + register clock | confirmed |
| Comparator offset σ | ≤ 5 mV | ≤ 5 mV | input pair nfet_01v8 6.5/0.5 → 3.0 mV; with latch (× 1.25 assumed) 3.8 mV | confirmed |
| Comparator noise | ≤ 1 mV rms | ≤ 1 mV rms | ≈ 0.39 mV rms (ss) | confirmed |
| Resolve 1 mV | ≤ 2 ns | ≤ 2 ns | ≈ 0.31 ns (integration ~0.2 ns + τ ≈ 26 ps regeneration) | confirmed |
| Offset shift, 100 mV bounce | ≤ 1 mV | ≤ 1 mV | fully differential, bounce is common mode to the pair; mismatch-limited — measured in issue 5 | confirmed |
| Area RF-DAC | ≤ 0.15 mm² | ≤ 0.15 mm² | budget 0.059 mm² (device area × layout overheads; cascode-bias decaps 0.017) | confirmed |
| Area comparator + trim | ≤ 0.02 mm² | ≤ 0.02 mm² | budget 0.005 mm² | confirmed |

### The one revision (withdrawn): amplitude range ≥ 47.0 dB (brief: 48 dB, "20log10 256")

An 8-bit magnitude ends at code 255: the ideal range is 20log10(255/1) = 48.13 dB, not 20log10(256) =
48.16 dB. A 48.0 dB limit therefore leaves 0.13 dB, i.e. code 1 may be at most 1.5 % above the ideal LSB.
Code 1 is a single unit cell: its σ(I_u)/I_u is 0.77/0.65/0.96 % at tt/ss/ff, the value the DNL budget
sized it for (the budget allows 1.97 %). The worst of 30 Monte Carlo samples lands near 3.5σ: +3.4 % at ff,
−0.29 dB, so 47.84 dB — a 48.0 dB limit would fail on mismatch that the DNL row accepts. In addition the
code-1 cell (bit 0) sits on the shared LSB LO chain while full scale is carried by the MSB cells with their
own chains, so a few-percent systematic difference of the per-unit 1 GHz fundamental is expected. The limit is
set to 47.0 dB (A(1) up to +12 % of the ideal LSB): 0.8 dB above the matching worst case, room for the
systematic term, and still tighter than what the DNL row implies for code 1 (0.5 LSB → 44.6 dB).

## Findings (reported, not hidden)

1. **LO crossing, static worst case.** With the rail-to-rail LO skewed to cross at 0.75 VDDA
   (t_f/t_r = 3), the quad's common source at the crossing, *if it settled*, would leave the sign device (the
   tail's cascode) 47 mV inside saturation at tt but 163 mV below its saturation edge at ss. The crossing lasts tens of
   picoseconds against the node's capacitance, so the real dip is smaller; the transient benches of issue 4
   must show it (2·f_LO content, full-scale loss). Levers if they do: larger quad W (the LO power rises),
   lower tail Vds target, or more skew.
2. **Full-scale power margin 18 % at ff** (design aim 30 %): the LO chains take 8.9 mW of 20.4 mW. The
   LO load assumes each MSB driver is abutted to its own quad (20 fF of wire per phase); the layout issue
   must hold that, and the extracted benches will show the real figure.
3. **Sooch mirror in sky130 tracks the corner**: M5 is sized at tt by the square-law triode equation
   (thesis eq. 6.8–6.12 generalised); at ss the loop settles the tail Vds higher (0.49 V) and at ff lower
   (0.34 V), with the tail still 121 mV (hand) / 140 mV (simulated) above Vdsat at ff. The bench agrees with
   the hand values within 15 mV (Vcasc tt 1.270 vs 1.274 V simulated, tail Vds 0.418 vs 0.433 V).
4. **Sign-pair mismatch is part of the unit-current budget.** A first sizing with a minimum-length sign
   device gave a simulated σ_u 27 % above Pelgrom-of-the-tail: its 20 mV Vth spread moves the tail's Vds and
   the tail near its saturation edge has gds/Id ≈ 0.12/V. The sign pair was lengthened to 0.5 µm (it carries
   only baseband current), widened to gm/Id = 12 for static headroom at ss, and the term added to the hand
   analysis; with 200 MC samples the simulated σ_u at
   tt is 0.763 % against 0.766 % by hand. (The 30-sample CI set reads 15–20 % high, inside the estimator's
   spread for n = 30; the design check allows 30 %.)
5. **Bias topology differs from the source** (one shared Sooch bias, tail gates static, cells switched at
   the sign/cascode gates; PORTING.md item 6). The cascode-bias node of each MSB cell gets a local MOS decap
   sized so switching the cell's sign gates moves it by < 50 mV.

## What the milestone delivers

- `spec/spec.toml` — the 14 rows (brief figure, limit, unit, direction, statistic, corners, views, bench),
  corners and MC seeds; at M1 also `spec/M1.lock.json` (the frozen table) and `spec/pending.toml` (cells no
  bench measured yet), both replaced in issue 10 by limits equal to the brief and the one unmet list
  `spec/unmet.toml`.
- `analysis/hand.py`, `analysis/characterize.py` — hand analysis as code; `analysis/sizing.json` — the sizing
  table the schematics and layout read (`slate/sizing.py` turns it into SPICE `.param`s).
- `benches/unit_dc` — the first bench on the real devices (Sooch bias + unit cells), run through spicelib at
  tt/ss/ff with 30 fixed MC seeds; `analysis/checks.toml` holds it against the hand analysis.

## After M1: design changes found by simulation (limits unchanged)

The table above is the M1 record. The limits are frozen; the design kept changing where the benches showed
a fault the hand analysis had missed. Each change went into `analysis/hand.py` (so `make hand` prints the
current numbers and `analysis/sizing.json` follows), with the reason in a comment there:

1. **One LO driver design for all 16 drivers** (issue 4, `rfdac_dnl`). The first sizing gave the shared LSB
   driver 5 stages and the MSB drivers 3: the two groups' LO phases differed by 24°, the LSB group's weight
   added as a rotated phasor, and the carry 127→128 had DNL = 1.7 LSB (transistor level and the behavioural
   loop agreed). With one drawn chain for all drivers: 0.5° and nominal DNL 0.07–0.08 LSB. The hand analysis
   now estimates the residual phase from the load difference.
2. **Registers** (issue 3): 21 sky130_fd_sc_hd flip-flops (19 cell enables, the shared-LSB LO enable, the
   sign) and a nand/inverter pair per cell side instead of 54 flip-flops: the same function, 45 % fewer
   devices, 1.6× faster full-chip simulation.
3. **Bias against switching charge** (issue 4, `rfdac_fft`). In the sine test the full-scale tone shrank by half
   over 250 ns: every sign-gate toggle draws charge from VCASC (L = 0.5 µm sign devices: 12 fF per unit), far
   more than the 44 µA Sooch branch supplies. Now: sign pair at L = 0.15 µm (10× less gate charge; its Vth
   mismatch term stays inside the σ_u budget), IREF = 8 unit currents (4× the bias conductance), and MOS
   decoupling of VB and VCASC in the bias block sized from the switching charge (`bias_decap`).
4. **Faster sign-gate switches** (issue 4): TG time constant T_s/40 instead of T_s/10.
5. **Comparator latch** (issues 5 and 7; third sizing). The second sizing (pair 15.5/0.5, latch NMOS 2/0.5,
   latch PMOS 4/0.5, offset model: latch divided by an integration-gain estimate, times a flat factor 1.5)
   measured 4.2–4.3 mV offset σ and 1.73 ns to resolve 1 mV at ss after extraction: 14 % margin on both. The
   comparator bench moved each device's threshold by 5 mV and searched the offset again: the latch NMOS
   referred 0.42 of its Vth mismatch to the input (0.47 extracted), not the ~1/5 the estimate assumed — 74 %
   of the extracted variance. Latch now 8/0.25 (NMOS) and 2/0.25 (PMOS) on their shared poly lines: the NMOS
   sensitivity falls to 0.29–0.33 and its σ_Vth·sensitivity product by 1.9×, and the shorter latch regenerates
   ~2× faster. The hand model takes the sensitivities from the bench (the NMOS one scaled with the pair width
   as W^−0.74, fitted at 13.5/15.5/20 µm) and the design check `cmp_sens_agree` holds the bench against it on
   every run; the pair is sized for 30 % margin on the extracted 30-sample figure and stays 15.5/0.5.
   Measured: offset σ 2.36–2.39 mV schematic, 3.12–3.21 mV extracted; 1 mV resolved in 0.79 / 0.96 ns at ss.
   The hand model's regeneration estimate (τ ≈ 17 ps) is ~5× faster than the bench's (τ 74–107 ps from the
   growth of |A − B| between 50 and 500 mV): the resolve-time row is held by the bench, not by the estimate.

Known weakness, reported and not hidden: **dynamic linearity**. A cell turning on lifts its tails out of
triode and their channel charge (≈ 6.7 fC per unit) moves VB; the bias node recovers with a time constant of
~100 ns, so VB follows the number of cells that are on, and the per-unit current with it (6 × ΔVB). The coherent
sine test shows third-order distortion near −31 dBc (SFDR ≈ 31 dB). No specification row covers SFDR; the
LO-leakage, full-scale and DNL rows are measured statically. Remedies for a later revision: a charge-
compensation capacitor per cell driven by the complementary enable in the VDDA domain, or a fast VB regulator.
