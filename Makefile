# The designer's steps.  `make` is the whole sign-off; `make test` is what CI runs.
VENV   ?= .venv
PY     := $(VENV)/bin/python
ESTRIM := $(VENV)/bin/estrim
export PDK := ihp-sg13g2

.PHONY: all setup sim corners mc spec size pelgrom views datasheet test clean

all: setup spec views datasheet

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

views: setup
	$(ESTRIM) views

datasheet: setup
	$(ESTRIM) datasheet

test: setup
	$(PY) -m pytest -v --durations=0 tests
	$(ESTRIM) spec opamp --short

clean:
	rm -rf build
