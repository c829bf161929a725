# Cells, layouts and sign-off of the llatrit trit cell.

SIZING ?= sizing/first.toml
PYTHON ?= .venv/bin/python
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
JOBS ?= $(shell nproc)
VENV_PATH := PATH=$(CURDIR)/.venv/bin:$$PATH

.PHONY: all venv cells rebuild layout tables predict signoff mc test clean

all: rebuild layout

venv: .venv/.installed

.venv/.installed: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install -q -e ".[test,plot]"
	touch $@

# the committed netlists, after a change of sizing
cells: venv
	$(PYTHON) -m llatrit netlist $(SIZING) --out cells

# fresh netlists, which signoff holds to the committed ones
rebuild: venv
	$(PYTHON) -m llatrit netlist $(SIZING) --out build/cells

# The kit's PCell library writes its preprocessed modules to fixed names in TMPDIR, so layouts built at
# the same time (as signoff's faults do) each get a folder of their own.
layout: venv
	mkdir -p build/gds build/tmp
	folder=$$(mktemp -d $(CURDIR)/build/tmp/klayout.XXXXXX) && \
	KLAYOUT_PATH=$(KLAYOUT_PATH) TMPDIR=$$folder klayout -zz -r layout/trit_layout.py -rd sizing=$(SIZING) -rd out=build/gds; \
	status=$$?; rm -rf $$folder; exit $$status

# device tables, one ngspice run a process corner
tables: build/tables/tables.txt

build/tables/tables.txt: llatrit/tables.py .venv/.installed
	$(PYTHON) -m llatrit tables --cores $(JOBS)

# the equations' trip points against ngspice over tests/cases/predict_cases.toml
predict: tables
	$(PYTHON) -m llatrit predict --cores $(JOBS) --plot build/predict.png

signoff: rebuild layout tables
	$(VENV_PATH) signoff run signoff/trit_cell.toml -j $(JOBS)

# 500 mismatch samples of the hold, read and write rows, on the extracted layout
mc: rebuild layout
	$(VENV_PATH) signoff sim signoff/trit_cell.toml hold read write --samples 500 -j $(JOBS) --out build/mc

test: rebuild layout tables
	$(VENV_PATH) $(PYTHON) -m pytest -q

clean:
	rm -rf build spec
