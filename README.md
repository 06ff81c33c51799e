# slate-carrier

A current-steering RF-DAC (a DAC merged with a double-balanced mixer in every unit cell: switched tail, sign
pair, own LO quad; 4 binary LSBs + 15 unary MSB cells + sign) with a StrongARM calibration comparator, ported
from a 65 nm thesis design to SKY130 and signed off against a written specification at tt/ss/ff, over Monte
Carlo, in DRC/LVS, and after extraction. See `PORTING.md` for what changed from the source and why.

## Two commands (fresh machine)

    make signoff     # main job: every bench, corner and Monte Carlo, then the strict spec check (+ datasheet, later)
    make test        # CI form: pytest with the short benches, tt/ss/ff, 30 fixed-seed MC; .ci/run calls this

Each creates `.venv` from `requirements.txt` on first use (Python ≥ 3.11) and stops with a one-line error
naming any missing EDA tool. No apt packages are needed on the `chip` machine: ngspice 45, xschem, Magic,
netgen, Yosys, KLayout, OpenVAF and sky130A in `$PDK_ROOT` (default `/opt/pdk`) are preinstalled.
`make help` lists every target. All generated files go to `build/` (ignored by git).

**State at milestone 1:** only the hand analysis and the `unit_dc` bench exist. `make signoff` runs them and
then the strict specification check, which **fails** because no bench yet measures the 14 rows (MISSING is
never a pass). `make test` passes: the spec check there accepts the cells listed in `spec/pending.toml`, and
prints them as PENDING with the issue that will fill each.

## Layout of the repository

| Path | What |
|---|---|
| `spec/spec.toml` | the specification table: 14 rows (brief figure beside limit), corners, MC seeds |
| `spec/M1.lock.json` | the limits frozen at milestone 1 (one revision, with its reason, in `spec.toml`) |
| `spec/pending.toml` | cells no bench measures yet; later issues remove their entries |
| `spec/check.py`, `spec/table.py` | the checker (measured, limit, brief, margin, status) and the table printer |
| `analysis/hand.py`, `analysis/characterize.py` | hand analysis as code (sympy + numpy), device characterisation in ngspice |
| `analysis/sizing.json` | the sizing table; schematics, benches and layout take sizes only from it |
| `analysis/M1.md` | the milestone-1 review |
| `analysis/checks.toml` | design checks: simulation held against the hand analysis |
| `benches/<bench>/` | SPICE decks with ngspice `.control` and their Python measurement scripts |
| `slate/` | glue: spec loading, trimmed kit library, ngspice runs via spicelib, results files, sizing params |
| `tests/` | pytest; `tests/cases/` inputs we wrote, `tests/fixtures/` files taken from elsewhere |

## Useful targets

    make hand                      # derivations, headroom/power/area, sizing table, spec table (< 10 s)
    make hand-write                # regenerate analysis/sizing.json after a design change
    make unit-dc CORNERS=tt MC=5   # one bench, chosen corners and MC sample count
    make design-checks             # unit_dc at tt/ss/ff, 30 seeds, against analysis/checks.toml
    make spec / make spec-strict   # spec check with / without the pending list
    SLATE_JOBS=2 make test         # limit parallel ngspice runs

Times on this machine (8 cores): `make hand` ~3 s (first run also characterises, ~1 s); `unit_dc` at three
corners with 30 MC seeds ~11 s; `make test` ~60 s including creating the venv.

## Simulation notes

- Models: `build/pdk/sky130_trim.lib.spice`, generated from the kit's combined library with only its
  continuous models (and the two discrete models the standard cells use); it loads ~40× faster than the kit's
  full file and gives the same FET results. Mismatch: the kit's `<corner>_mm` sections, `.option seed=N`.
- Devices with multiplicity are written `mult=N m=N`, as the kit's xschem symbols do: `m` multiplies the
  current, `mult` scales the kit's mismatch term by 1/√N.

## Packages

`requirements.txt` pins numpy, scipy, sympy, pytest, spicelib and matplotlib; all are served by PyPI here.
