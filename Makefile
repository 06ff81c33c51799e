# slate-carrier: one Makefile drives everything. `make help` lists the targets.
#
#   make signoff   main job: every bench, corner and Monte Carlo that exists, then the strict spec check
#   make test      CI form (what .ci/run calls): short benches, 3 corners, fixed-seed MC, pytest
#
# Python (a venv from requirements.txt, made on first use) is glue; ngspice simulates.

SHELL       := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DEFAULT_GOAL := help

PYTHON   ?= python3
VENV     := .venv
PY       := $(VENV)/bin/python
STAMP    := $(VENV)/.installed
BUILD    := build
CORNERS  ?= tt,ss,ff
MC       ?=
export PDK_ROOT ?= /opt/pdk
export TMPDIR := /tmp

.PHONY: help venv tools pdk char hand hand-write hand-check unit-dc design-checks spec spec-strict \
        synth schematics schematics-check netlist idealcheck static dnl fft bounce cmp cal cal-loop benches signoff test release clean

help: ## list targets
	@echo "slate-carrier targets (variables: CORNERS=$(CORNERS), MC=<samples>, SLATE_JOBS=<parallel sims>)"
	@grep -hE '^[a-zA-Z_-]+:.*## ' $(MAKEFILE_LIST) | awk -F':.*## ' '{printf "  %-14s %s\n", $$1, $$2}'

# ---- set-up ---------------------------------------------------------------------------------------
$(STAMP): requirements.txt
	@$(PYTHON) -c 'import sys; sys.exit(0 if sys.version_info >= (3, 11) else 1)' || \
	  { echo "error: Python >= 3.11 needed as '$(PYTHON)' (set PYTHON=...)"; exit 2; }
	@echo "== creating $(VENV) from requirements.txt"
	@rm -rf $(VENV) && $(PYTHON) -m venv $(VENV) && \
	  $(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt && \
	  $(PY) -c 'import numpy, scipy, sympy, pytest, spicelib, matplotlib, klayout.db' || \
	  { rm -rf $(VENV); echo "error: could not build $(VENV) from requirements.txt"; exit 2; }
	@touch $(STAMP)

venv: $(STAMP) ## create the Python venv (done automatically by every target that needs it)

tools: $(STAMP) ## check that the EDA tools this stage needs are on PATH
	@$(PY) -m slate.tools ngspice xschem yosys magic netgen openroad

pdk: tools ## generate the trimmed sky130 model library (build/pdk) from the kit
	@$(PY) -c 'from slate import pdk; print("model library:", pdk.build_lib())'

# ---- hand analysis --------------------------------------------------------------------------------
char: tools ## ngspice characterisation of the devices (gm/Id, Vdsat, fT, Ron) at tt/ss/ff
	@$(PY) -m analysis.characterize --corners tt,ss,ff

hand: char ## hand analysis: derivations, sizing table and the spec table (brief beside limit)
	@$(PY) -m analysis.hand --json $(BUILD)/hand.json
	@echo
	@$(PY) -m spec.table

hand-write: char ## rewrite analysis/sizing.json from the hand analysis (a design change)
	@$(PY) -m analysis.hand --write --json $(BUILD)/hand.json >/dev/null && echo "analysis/sizing.json written"

hand-check: char ## fail if analysis/sizing.json is not what the hand analysis gives
	@$(PY) -m analysis.hand --check --json $(BUILD)/hand.json >/dev/null

# ---- RF-DAC schematic ------------------------------------------------------------------------------
synth: $(STAMP) ## Yosys: rtl/rfdac_dec.v onto sky130_fd_sc_hd -> build/rtl/rfdac_dec_gl.v
	@$(PY) -m rtl.synth

schematics: synth ## regenerate the xschem schematics/symbols from the sizing table and the Yosys netlist
	@$(PY) -m xschem.generate

schematics-check: synth ## fail if the committed xschem files are not what the generator writes
	@$(PY) -m xschem.generate --check

netlist: schematics-check ## netlist rfdac from xschem headless (simulation + LVS forms), check for ideal elements
	@$(PY) -m slate.tools xschem
	@$(PY) -m slate.netlist --top rfdac
	@$(PY) -m slate.netlist --top cmp_strongarm
	@$(PY) -m slate.netlist --top cal

idealcheck: netlist ## (part of netlist) no ideal element inside rfdac

# ---- RF-DAC benches (FORM=short for CI, FORM=full for sign-off) ----------------------------------------
FORM ?= short
VIEW ?= schematic
VIEWARG = $(if $(filter extracted,$(VIEW)),--view extracted)

static: netlist ## bench: full chip at static codes, both signs: full scale, power, code-1 power (+ issue-3 functional check)
	@echo "== bench rfdac_static ($(FORM), $(CORNERS), $(VIEW))"
	@$(PY) -m benches.rfdac_static.run --corners $(CORNERS) --form $(FORM) $(VIEWARG)

dnl: netlist ## bench: unit weights nominal + 30 MC seeds, code loop: DNL/INL, amplitude range, LO leakage, carry codes
	@echo "== bench rfdac_dnl ($(CORNERS), MC $(if $(MC),$(MC),30), $(VIEW))"
	@$(PY) -m benches.rfdac_dnl.run --corners $(CORNERS) $(if $(MC),--mc $(MC)) --form $(FORM) $(VIEWARG)

fft: netlist ## bench: coherent single-tone FFT (tones, LO leakage, SFDR, PNG in build/plots)
	@echo "== bench rfdac_fft ($(FORM), $(CORNERS), $(VIEW))"
	@$(PY) -m benches.rfdac_fft.run --corners $(CORNERS) --form $(FORM) $(VIEWARG)

bounce: netlist ## bench: 50 mV 10 MHz digital-supply bounce through a bond wire (spur) and VDDA rejection
	@echo "== bench rfdac_bounce ($(CORNERS), $(VIEW))"
	@$(PY) -m benches.rfdac_bounce.run --corners $(CORNERS) --form $(FORM) $(VIEWARG)

cmp: $(STAMP) ## bench: comparator offset (30 MC), noise (.noise + trnoise check), 1 mV resolve, kickback, bounce shift
	@echo "== bench cmp ($(CORNERS), MC $(if $(MC),$(MC),30))"
	@$(PY) -m slate.netlist --top cmp_strongarm >/dev/null
	@$(PY) -m benches.cmp.run --corners $(CORNERS) --form $(FORM) $(if $(MC),--mc $(MC))

cal: netlist ## bench: calibration path at transistor level (trim law, sense decisions with SWAP)
	@echo "== bench cal ($(CORNERS))"
	@$(PY) -m slate.netlist --top cal >/dev/null
	@$(PY) -m benches.cal.run --corners $(CORNERS) --form $(FORM)

cal-loop: hand ## behavioural calibration loop on the measured pieces -> INL after trim (needs dnl, cmp, cal)
	@echo "== calibration loop ($(CORNERS), $(VIEW))"
	@$(PY) -m benches.cal_loop.run --corners $(CORNERS) $(VIEWARG)

sim-benches: static dnl fft bounce cmp cal ## every simulation bench (they run side by side under make -j)

benches: ## all benches, then the calibration loop on their results
	@$(MAKE) --no-print-directory sim-benches
	@$(MAKE) --no-print-directory cal-loop

# ---- benches --------------------------------------------------------------------------------------
unit-dc: hand-check netlist ## bench: Sooch bias + unit cells at DC, nominal and fixed-seed MC, all corners
	@echo "== bench unit_dc (corners $(CORNERS))"
	@$(PY) -m benches.unit_dc.run --corners $(CORNERS) $(if $(MC),--mc $(MC))

design-checks: unit-dc static dnl cmp cal bounce ## hold the simulated design figures against the hand analysis (analysis/checks.toml)
	@$(PY) -m spec.check --spec analysis/checks.toml --unmet none --results $(BUILD)/design_checks \
	  --md $(BUILD)/design_checks.md

# ---- specification --------------------------------------------------------------------------------
spec: $(STAMP) ## spec check (provenance held), then the unmet list spec/unmet.toml as the last lines
	@$(PY) -m spec.check

spec-strict: $(STAMP) ## sign-off spec check: as 'spec', and every figure from its bench's full form
	@$(PY) -m spec.check --form full

release: $(STAMP) ## release gate: one line per reason (failing cells, every unmet-list entry not accepted as out of reach)
	@$(PY) -m spec.release

# ---- top level ------------------------------------------------------------------------------------
# Phases of the top-level jobs; within a phase the jobs run side by side (make -j$(JOBS) and parallel sub-makes):
# 1. schematic benches and the layouts; 2. the post-layout benches, the schematic calibration loop, the
# bounce-spur fault and pytest; 3. the post-layout calibration loop and the specification check.
JOBS ?= 4
define PARALLEL
rc=0; pids=""; for t in $(1); do $(MAKE) --no-print-directory $$t & pids="$$pids $$!"; done; \
for p in $$pids; do wait $$p || rc=1; done; exit $$rc
endef

signoff: tools ## main job: every bench (full forms, tt/ss/ff, 30-seed MC), the layouts with DRC/LVS/PEX and their checks, every bench again on the extracted netlists, the strict spec check
	@$(MAKE) --no-print-directory -j$(JOBS) FORM=full design-checks sim-benches layout
	@$(call PARALLEL,"-j$(JOBS) FORM=full VIEW=extracted static dnl bounce fft" "FORM=full cmp-extracted" "cal-loop" "FORM=full fault-bounce")
	@$(MAKE) --no-print-directory VIEW=extracted cal-loop
	@echo "== specification (sign-off: full forms; the unmet list ends the run)"
	@$(MAKE) --no-print-directory spec-strict

test: tools ## CI: short benches at tt/ss/ff with 30-seed MC, design checks, layouts (DRC/LVS/PEX/checks), post-layout short benches, planted faults, spec check, pytest
	@echo "== phase 1 of 3: schematic benches and layouts ($$(date +%T))"
	@$(MAKE) --no-print-directory -j$(JOBS) FORM=short design-checks sim-benches layout
	@echo "== phase 2 of 3: post-layout benches, calibration loop, planted faults, pytest ($$(date +%T))"
	@$(call PARALLEL,"-j$(JOBS) FORM=short VIEW=extracted static dnl bounce" "FORM=short cmp-extracted" "cal-loop" "FORM=short fault-bounce" "pytest")
	@echo "== phase 3 of 3: post-layout calibration loop, specification ($$(date +%T))"
	@$(MAKE) --no-print-directory VIEW=extracted cal-loop
	@echo "== specification (listed cells print UNMET; the unmet list ends the run)"
	@$(MAKE) --no-print-directory spec

pytest: $(STAMP) ## the test suite (uses what the benches and layouts built; builds what it lacks)
	@echo "== pytest"
	@rc=0; $(PY) -m pytest -q --durations=20 tests || rc=$$?; \
	 if [ $$rc -eq 5 ]; then echo "error: pytest collected no tests"; exit 1; fi; exit $$rc

clean: ## remove build output (keeps the venv)
	rm -rf $(BUILD)

# ---- layout: RF-DAC digital block (issue 6) ---------------------------------------------------------
.PHONY: layout-digital
layout-digital: netlist ## RF-DAC digital block: OpenROAD P&R, Magic deep n-well, DRC, LVS, PEX (~2 min)
	@echo "== layout rfdac_digital (OpenROAD + Magic)"
	@$(PY) -m layout.build --block rfdac_digital

# ---- layout: comparator and calibration (issue 7) -------------------------------------------------
.PHONY: layout-cal layoutcheck-rings pex-cmp
layout-cal: netlist ## layout: cmp_strongarm then cal (draw, full DRC, extract, LVS, PEX); fails on a DRC error or LVS mismatch
	@echo "== layout cmp_strongarm, cal"
	@$(PY) -m slate.tools magic netgen
	@$(PY) -m layout.build --block cmp_strongarm
	@$(PY) -m layout.build --block cal

layoutcheck-rings: layout-cal ## layout check: the comparator inside a closed p+ ring, n-well ring and deep n-well (in cmp_strongarm and in cal)
	@echo "== layout check: comparator guard rings"
	@$(PY) -m layout.check_rings $(BUILD)/layout/cmp_strongarm/cmp_strongarm.gds --top cmp_strongarm
	@$(PY) -m layout.check_rings $(BUILD)/layout/cal/cal.gds --top cal

pex-cmp: layout-cal ## bench: comparator after extraction (parasitic C), CORNERS, MC: cmp rows, view extracted
	@$(MAKE) --no-print-directory cmp-extracted

# ---- layout: RF-DAC (issue 6) and the layout checks ---------------------------------------------------
.PHONY: layout-rfdac layoutcheck layout post-layout cmp-extracted fault-bounce pytest sim-benches
layout-rfdac: layout-digital ## RF-DAC whole: analog core + digital block, full DRC, LVS, PEX, area row (~2.5 min)
	@echo "== layout rfdac (core + digital)"
	@$(PY) -m layout.build --block rfdac

layoutcheck: layout-rfdac layoutcheck-rings ## layout checks from the GDS: LO lines shielded, comparator rings
	@echo "== layout check: LO shields"
	@$(PY) -m layout.check_shields $(BUILD)/layout/rfdac/rfdac.gds --top rfdac --quiet

layout: layout-rfdac layout-cal layoutcheck ## every layout: DRC, LVS, extraction, the layout checks

# the three checks of every layout block one at a time (make layout runs them all in one pass per block)
LAYOUT_BLOCKS := rfdac_digital rfdac cmp_strongarm cal
STEPS_drc := draw,drc,kdrc
STEPS_lvs := draw,lvs
STEPS_pex := draw,pex
.PHONY: drc lvs pex
drc: ## DRC of every block: Magic's full deck (drc(full)) and the kit's KLayout deck, no waiver
lvs: ## LVS of every block: netgen with the kit's setup, pins and device sizes (a property error fails)
pex: ## parasitic extraction of every block: the netlists the benches simulate with VIEW=extracted
drc lvs pex: netlist
	@$(PY) -m slate.tools magic netgen klayout openroad
	@for b in $(LAYOUT_BLOCKS); do $(PY) -m layout.build --block $$b --steps $(STEPS_$@) || exit 1; done

post-layout: layout ## every bench with a spec row on the extracted netlists (FORM, CORNERS, MC; fft in the full form)
	@$(MAKE) --no-print-directory VIEW=extracted static dnl bounce $(if $(filter full,$(FORM)),fft)
	@$(MAKE) --no-print-directory cmp-extracted
	@$(MAKE) --no-print-directory VIEW=extracted cal-loop

cmp-extracted: $(STAMP) ## bench: the comparator rows on the extracted cmp_strongarm (needs make layout-cal)
	@echo "== bench cmp, extracted ($(CORNERS), MC $(if $(MC),$(MC),30))"
	@$(PY) -m benches.cmp.run --view extracted --corners $(CORNERS) --form $(FORM) $(if $(MC),--mc $(MC))

fault-bounce: $(STAMP) ## planted fault: VSSA shorted to VSSD in the layout must fail the bounce-spur row (needs make layout-rfdac)
	@echo "== planted fault: VSSA-VSSD short, bounce spur (tt, $(FORM) form)"
	@$(PY) -m layout.fault_bounce --form $(FORM)
