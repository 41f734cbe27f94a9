SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup tone check test signoff pending loopfit clean layout layout-plot

all: tone

setup:
	@scripts/setup.sh

# the main job: the tone bench at tt in both ranges, transistors
tone: setup layout
	signoff sim signoff/pawdsm.toml tone --corner tt --at fs_ua=50,12.5

# every test: measurement tests, sign-off of each configuration, open items
check: setup
	@status=0; \
	python3 -m pytest -q || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

test: setup
	python3 -m pytest -q

signoff: setup layout
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

loopfit: setup
	python3 model/loopfit.py --fit

# long record of the transistor loop at tt, outside CI; PERIODS must be a multiple of 128
PERIODS ?= 1024
RANGES ?= 50,12.5
TMAX_PS ?= 100
RTOL ?= 1e-4
SPECTRUM_CONFIG ?= signoff/pawdsm.toml

.PHONY: spectrum
spectrum: setup layout
	signoff sim $(SPECTRUM_CONFIG) spectrum --corner tt --at fs_ua=$(RANGES) --at periods=$(PERIODS) --at tmax_ps=$(TMAX_PS) --at rtol=$(RTOL)

PYTHON_EXE ?= python3
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# int1 drawn in Magic from the kit's device generators
layout: setup
	@mkdir -p build/layout && rm -f build/layout/int1.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/int1.tcl > build/layout/magic.log 2>&1 < /dev/null
	@test -s build/layout/int1.gds || { echo "layout: int1.gds was not written, see build/layout/magic.log" >&2; exit 1; }

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/int1.gds doc/int1_layout.png

clean:
	rm -rf build
