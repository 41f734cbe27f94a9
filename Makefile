SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup tone check test signoff pending loopfit clean

all: tone

setup:
	@scripts/setup.sh

# the main job: the tone bench at tt in both ranges, transistors
tone: setup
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

signoff: setup
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

loopfit: setup
	python3 model/loopfit.py --fit

clean:
	rm -rf build
