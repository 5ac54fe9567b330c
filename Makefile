# The designer's steps.  `make` is the whole sign-off; `make test` is what CI runs.
VENV   ?= .venv
PY     := $(VENV)/bin/python
ESTRIM := $(VENV)/bin/estrim
export PDK := ihp-sg13g2

.PHONY: all setup sim corners mc spec spec-trimdac spec-fuse spec-bandgap spec-top postlayout-top size pelgrom layout drc lvs layoutcheck pex postlayout faults views datasheet test clean

all: setup spec spec-trimdac spec-bandgap spec-fuse spec-top layout drc lvs layoutcheck postlayout postlayout-top views datasheet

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

sim: setup
	$(ESTRIM) spec opamp --corners tt_27C_3v3 --mc 0

corners: setup
	$(ESTRIM) spec opamp --mc 0

mc: setup
	$(ESTRIM) spec opamp --short --mc 200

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

# Runs a command and prints how long the stage took (CI's budget is 60 minutes on 2 cores).
define stage
	@t0=$$(date +%s); $(2); rc=$$?; echo "[stage] $(1): $$(( $$(date +%s) - t0 )) s"; exit $$rc
endef

test: setup
	$(call stage,unit and block tests,$(PY) -m pytest -v --durations=0 tests)
	$(call stage,op-amp short specification,$(ESTRIM) spec opamp --short)
	$(call stage,op-amp short post-layout specification,$(ESTRIM) spec opamp --short --postlayout --mc 20)
	$(call stage,subsystem short bench,$(ESTRIM) spec top --short)
	$(call stage,planted-fault campaign,$(ESTRIM) faults)

clean:
	rm -rf build
