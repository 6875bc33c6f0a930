# SOMNI: thin front door.  `make` = sign-off at typical; `make test` = the test suite.  `make help` lists all.
SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
BLOCK ?=
SOURCE ?= schematic
export PYTHONPATH := $(CURDIR)

.PHONY: all help venv tools spec gaps signoff check check-full hand test test-all drc lvs pex mc vref-design vref-plot vref-sch characterize cells-sizing cells-vmin cells-layout dsm-long dsm-full dsm-plots dsm-pex dsm-fitted dsm-ci1 dsm-dr datasheets ci-time clean

all: signoff ## sign-off of every block with a bench at typical; datasheets and reports under build/

help: ## list the targets
	@grep -E '^[a-zA-Z0-9_ -]+:.*## ' $(MAKEFILE_LIST) | sed -E 's/:.*## /\t/' | expand -t 16

$(VENV)/.stamp: requirements.txt
	@test -x $(PY) || $(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

venv: $(VENV)/.stamp ## create the Python venv from requirements.txt (pinned)

tools: ## check that the EDA tools are on PATH (one line per missing tool)
	@ok=1; for t in ngspice xschem klayout magic netgen yosys sta; do command -v $$t >/dev/null || { echo "error: required tool '$$t' is not on PATH"; ok=0; }; done; test $$ok = 1

spec: venv ## print the specification table, brief figure beside limit
	$(PY) -m somni spec

gaps: venv ## print spec/gaps.toml, the one list of figures not yet met
	$(PY) -m somni gaps

signoff: venv tools ## sign-off at typical (all blocks with a bench), then the list of unmet figures
	$(PY) -m somni signoff

check: venv tools ## measure BLOCK's rows (all blocks if empty) at typical and extreme corners; SOURCE=schematic|pex
	$(PY) -m somni check $(if $(BLOCK),--block $(BLOCK)) --source $(SOURCE)

check-full: venv tools ## as check, over each row's full corner set
	$(PY) -m somni check $(if $(BLOCK),--block $(BLOCK)) --source $(SOURCE) --full

hand: venv tools ## re-run the hand analysis; rewrites docs/hand_analysis.md
	$(PY) -m somni.hand

drc lvs pex: venv tools ## layout sign-off step for BLOCK (make drc BLOCK=prim)
	@test -n "$(BLOCK)" || { echo "error: BLOCK=<name> is required for make $@"; exit 2; }
	$(PY) -m somni.flow $@ --block $(BLOCK)

mc: venv tools ## 500-run Monte Carlo of the reference, per-sample trim (sigma/mu before and after)
	$(PY) -m blocks.vref.mc --count 500

vref-design: venv tools ## reference sizing as code: predicted vs simulated zero-TC ratio, switch effects
	$(PY) -m blocks.vref.design

vref-plot: venv tools ## rewrite blocks/vref/trim_vs_code.png (VREF and TC against trim code, tt/ss/ff)
	$(PY) -m blocks.vref.plot_trim

vref-sch: venv ## regenerate blocks/vref/vref.sch and .sym from the sizing code
	$(PY) -m blocks.vref.schematic

characterize: venv tools ## full cell characterisation grid (0.45..1.8 V, -40/25/125 C, corners) and Liberty files
	$(PY) -m blocks.cells.characterize --full

cells-sizing: venv tools ## re-run the equal rise/fall sizing and regenerate the cell schematics
	$(PY) -m blocks.cells.sizing && $(PY) -m blocks.cells.xschem

cells-vmin: venv tools ## lowest supply with every cell functional at ss/-40 C
	$(PY) -m blocks.cells.func

cells-layout: venv tools ## cell layouts: per-cell DRC/LVS, extraction, re-characterisation at tt/25C/0.6V, LEF, picture
	$(PY) -m blocks.cells.layout --drc --lvs --pex --char --png && $(PY) -m blocks.cells.lef

dsm-long: venv tools ## datasheet SNDR with thermal noise, 16384-cycle records at tt/ss/ff/sf/fs (parallel), FoM
	$(PY) -m blocks.dsm.longform long --cycles 16384

dsm-full: venv tools ## every dsm row at every condition of the table, full corners (slow)
	$(PY) -m somni check --block dsm --full

dsm-plots: venv tools ## rewrite the modulator datasheet plots in blocks/dsm/
	$(PY) -m blocks.dsm.plots

dsm-pex: venv tools ## extracted modulator, 4096-cycle record at tt/27C/0.6V (about 75 min of one core)
	$(PY) -m somni.flow pex --block dsm --mode c
	$(PY) -m blocks.dsm.longform pex

dsm-fitted: venv tools ## the loop CI fits to 256-cycle records against noiseless 4096-cycle records at 8 conditions (about 60 min on 8 cores)
	$(PY) -m blocks.dsm.longform fitted

dsm-ci1: venv tools ## planted fault Ci1 halved: SNDR drop against nominal, 4096-cycle records at tt
	$(PY) -m tests.faults sndr-drop

dsm-dr: venv tools ## transistor-level dynamic range (5 amplitudes, tt) into the datasheet plot (long)
	$(PY) -m blocks.dsm.plots --dr

datasheets: venv ## publish build/<block>/datasheet.md into docs/datasheets/
	@for f in build/*/signoff.json; do b=$$(basename $$(dirname $$f)); $(PY) -m somni datasheet --block $$b --publish; done

ci-time: venv ## CI's time: .ci/run on a clean clone pinned to 2 cores, recorded in spec/ci_time.toml (row ci_time)
	$(PY) -m somni.citime

test: venv tools ## the test suite (CI short forms)
	$(PY) -m pytest

test-all: test check-full dsm-pex dsm-fitted dsm-ci1 mc ## the suite, then every long form (many hours)

clean: ## remove build/
	rm -rf build
