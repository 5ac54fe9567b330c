# The designer's steps.  `make` is the whole sign-off; `make test` is what CI runs.
VENV   ?= .venv
PY     := $(VENV)/bin/python
ESTRIM := $(VENV)/bin/estrim
export PDK := ihp-sg13g2

.PHONY: all setup open open-check sim corners mc spec spec-trimdac spec-fuse spec-bandgap spec-top postlayout-top size pelgrom layout drc lvs layoutcheck pex postlayout faults views datasheet test clean

# The whole sign-off.  A block's table that fails only on rows listed in specs/open.toml lets the run go
# on to the datasheet; the last step holds the list against every table and fails while it holds a row.
all: setup open spec spec-trimdac spec-bandgap spec-fuse spec-top layout drc lvs layoutcheck postlayout postlayout-top views datasheet open-check

$(VENV)/.done: pyproject.toml
	python3 -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e '.[test]'
	touch $@

setup: $(VENV)/.done

size: setup
	$(ESTRIM) size opamp

pelgrom: setup
	$(ESTRIM) pelgrom

# The list of figures not yet met (specs/open.toml), printed first and last
open: setup
	$(ESTRIM) open

open-check: setup
	$(ESTRIM) open --check --release

# Quick runs that measure part of the table: asked for as partial, never a sign-off (spec_partial.json)
sim: setup
	$(ESTRIM) spec opamp --corners tt_27C_3v3 --mc 0 --partial

corners: setup
	$(ESTRIM) spec opamp --mc 0 --partial

mc: setup
	$(ESTRIM) spec opamp --short --mc 200 --partial

spec: setup
	$(ESTRIM) spec opamp

spec-trimdac: setup
	$(ESTRIM) spec trimdac

spec-bandgap: setup
	$(ESTRIM) spec bandgap

# The subsystem: power-up -> fuse read -> trim -> offset, 200 samples, typical and the two extreme corners
spec-top: setup
	$(ESTRIM) spec top

postlayout-top: setup
	$(ESTRIM) spec top --short --postlayout

spec-fuse: setup
	$(ESTRIM) spec fuse

layout: setup
	$(ESTRIM) layout opamp
	$(ESTRIM) layout trimdac
	$(ESTRIM) layout fuse
	$(ESTRIM) layout bandgap
	$(ESTRIM) layout top

drc: layout
	$(ESTRIM) drc opamp
	$(ESTRIM) drc trimdac
	$(ESTRIM) drc fuse
	$(ESTRIM) drc bandgap
	$(ESTRIM) drc top

lvs: layout
	$(ESTRIM) lvs opamp
	$(ESTRIM) lvs trimdac
	$(ESTRIM) lvs fuse
	$(ESTRIM) lvs bandgap
	$(ESTRIM) lvs top

layoutcheck: layout
	$(ESTRIM) layoutcheck opamp
	$(ESTRIM) layoutcheck bandgap
	$(ESTRIM) layoutcheck fuse

pex: layout
	$(ESTRIM) pex opamp

postlayout: setup
	$(ESTRIM) spec opamp --postlayout

faults: setup
	$(ESTRIM) faults

views: layout
	$(ESTRIM) views

datasheet: setup
	$(ESTRIM) datasheet

# A stage runs its command and prints its time; a failing stage is recorded and the next one runs, so
# that every block's table, the open list and the stage summary always print.  The last line fails if
# any stage failed.  CI's budget is 60 minutes on 2 cores.
STAGES := build/stages.tsv
define stage
	@mkdir -p build; t0=$$(date +%s); $(2); rc=$$?; dt=$$(( $$(date +%s) - t0 )); \
	echo "[stage] $(1): $$dt s, exit $$rc"; printf '%s\t%s\t%s\n' "$$rc" "$$dt" "$(1)" >> $(STAGES)
endef

test: setup
	@mkdir -p build; rm -f $(STAGES)
	$(ESTRIM) open
	$(call stage,op-amp short specification,$(ESTRIM) spec opamp --short)
	$(call stage,op-amp short post-layout specification,$(ESTRIM) spec opamp --short --postlayout --mc 20)
	$(call stage,trim DAC short specification,$(ESTRIM) spec trimdac --short)
	$(call stage,bandgap short specification,$(ESTRIM) spec bandgap --short)
	$(call stage,fuse read path short specification,$(ESTRIM) spec fuse --short)
	$(call stage,subsystem short bench,$(ESTRIM) spec top --short)
	$(call stage,unit and block tests,$(PY) -m pytest -v --durations=0 tests)
	$(call stage,planted-fault campaign,$(ESTRIM) faults)
	$(call stage,open list held against every table,$(ESTRIM) open --check)
	@echo; echo "stage times (exit, seconds, stage):"; awk -F'\t' '{printf "  %4s %6s s  %s\n", $$1, $$2, $$3; t += $$2} END {printf "  total %d s\n", t}' $(STAGES)
	$(ESTRIM) open
	@awk -F'\t' '$$1 != 0 {print "FAILED stage: " $$3; bad = 1} END {exit bad}' $(STAGES)

clean:
	rm -rf build
