SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup tone check test signoff pending loopfit clean layout extract layout-plot

all: tone

setup:
	@scripts/setup.sh

# the main job: the tone bench at tt in both ranges, transistors
tone: setup extract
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

# The configurations run side by side, since int1's alone leaves most cores idle; each log is
# printed whole once both have ended.
signoff: setup extract
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(CONFIGS); do \
	    signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    cat build/logs/$$(basename $$config .toml).log; \
	done; exit $$status

pending:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

loopfit: setup
	python3 model/loopfit.py --fit

# ensemble of long records of the transistor loop, outside CI: the -6 dBFS tone at +500 kHz with
# its starting phase stepped, one record a phase; PERIODS must be a multiple of 128
CORNER ?= tt
PERIODS ?= 1024
RANGES ?= 50,12.5
PHASES ?= 0,45,90,135,180,225,270,315
TMAX_PS ?= 100
RTOL ?= 1e-4
JOBS ?= 4
SPECTRUM_CONFIG ?= signoff/pawdsm.toml
comma := ,
SPECTRUM_OUT ?= build/signoff/spectrum_$(CORNER)_$(subst .,p,$(subst $(comma),_,$(RANGES)))_$(TMAX_PS)ps

.PHONY: spectrum
spectrum: setup extract
	signoff sim $(SPECTRUM_CONFIG) spectrum --corner $(CORNER) -j $(JOBS) --out $(SPECTRUM_OUT) \
	    --at fs_ua=$(RANGES) --at phase=$(PHASES) --at periods=$(PERIODS) --at tmax_ps=$(TMAX_PS) --at rtol=$(RTOL)
	python3 benches/ensemble.py --corner $(CORNER) --ranges $(RANGES) --phases $(PHASES) \
	    --periods $(PERIODS) --tmax-ps $(TMAX_PS) --rtol $(RTOL)

# the model held against the transistor records: the replay of each range's phase-0 record, and
# the model's own ensemble with its noise off. The study is forced on every row of the model
# bench, so signoff sim reports the rows of the other studies as unmeasured; the targets check
# for their own figures instead of its status.
RANGE_COUNT = $(words $(subst $(comma), ,$(RANGES)))

.PHONY: replay model-ensemble
replay: setup extract
	@mkdir -p build/model
	signoff sim signoff/pawdsm.toml model --corner $(CORNER) -j 2 --samples 0 --out build/signoff/replay_$(CORNER) \
	    --at fs_ua=$(RANGES) --at study=replay --at phase=0 | tee build/model/replay_$(CORNER).log
	@test $$(grep -c "replay_margin_db=" build/model/replay_$(CORNER).log) -eq $(RANGE_COUNT) || \
	    { echo "replay: not every range printed its figures" >&2; exit 1; }

model-ensemble: setup extract
	@mkdir -p build/model
	signoff sim signoff/pawdsm.toml model --corner $(CORNER) -j 2 --samples 0 --out build/signoff/model_ensemble_$(CORNER) \
	    --at fs_ua=$(RANGES) --at study=ensemble | tee build/model/ensemble_$(CORNER).log
	@test $$(grep -c "ensemble_sndr_mean_db=" build/model/ensemble_$(CORNER).log) -eq $(RANGE_COUNT) || \
	    { echo "model-ensemble: not every range printed its figures" >&2; exit 1; }

# the model at the crossings of the passives and with the code found at the other end of the
# temperature range, outside CI. The study is forced on every row of the model bench, so each
# signoff sim exits 1 for the rows of the other studies; the figures are collected instead.
CROSSINGS_LOG := build/model/crossings.log
SIM_MODEL := signoff sim signoff/pawdsm.toml model --samples 0 -j $(JOBS) --at fs_ua=50,12.5

.PHONY: crossings
crossings: setup extract
	@mkdir -p build/model && rm -f $(CROSSINGS_LOG)
	-$(SIM_MODEL) --corner ss_cold --at temp=85 --at study=sndr,im3 --out build/signoff/crossing_slow_hot | tee -a $(CROSSINGS_LOG)
	-$(SIM_MODEL) --corner ff_hot --at temp=-40 --at study=sndr,im3 --out build/signoff/crossing_fast_cold | tee -a $(CROSSINGS_LOG)
	-$(SIM_MODEL) --corner ss_cold --at temp=85 --at search_temp=-40 --at study=sndr --out build/signoff/drift_ss_up | tee -a $(CROSSINGS_LOG)
	-$(SIM_MODEL) --corner ss_cold --at search_temp=85 --at study=sndr --out build/signoff/drift_ss_down | tee -a $(CROSSINGS_LOG)
	-$(SIM_MODEL) --corner ff_hot --at search_temp=-40 --at study=sndr --out build/signoff/drift_ff_up | tee -a $(CROSSINGS_LOG)
	-$(SIM_MODEL) --corner ff_hot --at temp=-40 --at search_temp=85 --at study=sndr --out build/signoff/drift_ff_down | tee -a $(CROSSINGS_LOG)
	@echo "== crossings: peak SNDR and IM3 of each case"
	@grep -E "^model .*(sndr_peak_db|im3_dbc)=" $(CROSSINGS_LOG) | sed -E 's/: .*rc_code=([0-9]+).*(sndr_peak_db|im3_dbc)=([-0-9.]+).*/: code \1, \2 \3/'
	@# 16 cases asked for; signoff sim adds the cases of the rows set at 85 C (sndr_slow_hot), so
	@# more may print, and a case that printed no figure says that its command exited
	@! grep -E "^model .*exited with" $(CROSSINGS_LOG) >&2 || \
	    { echo "crossings: a case printed no figure" >&2; exit 1; }
	@test $$(grep -cE "^model .*(sndr_peak_db|im3_dbc)=" $(CROSSINGS_LOG)) -ge 16 || \
	    { echo "crossings: not every case printed its figure" >&2; exit 1; }

# every recovery event at each locked corner, outside CI: 1 overload, 2 range switch (from the
# range given), 3 clock held high, 4 clock held low, 5 power-up with the clock running; about
# 8 to 12 CPU-minutes a run, JOBS at once
RECOVERY_LOG := build/signoff/recovery.log
RECOVERY_CASES := $(foreach corner,tt ss_cold ff_hot,$(foreach event,1 3 4 5,$(corner):50:$(event)) $(corner):50:2 $(corner):12.5:2)

.PHONY: recovery
recovery: setup extract
	@mkdir -p build/signoff && rm -f $(RECOVERY_LOG)
	@printf '%s\n' $(RECOVERY_CASES) | xargs -P $(JOBS) -I{} bash -c 'IFS=: read corner range event <<< "{}"; \
	    signoff sim signoff/pawdsm.toml recovery --corner $$corner --samples 0 --at fs_ua=$$range --at event=$$event \
	        --out build/signoff/recovery_$${corner}_$${range}_$$event > build/signoff/recovery_$${corner}_$${range}_$$event.log 2>&1; \
	    grep -E "^recovery " build/signoff/recovery_$${corner}_$${range}_$$event.log' | tee $(RECOVERY_LOG)
	@echo "== recovery: clock periods until the tone and every common mode are back"
	@sed -E 's/^recovery ([a-z_]+) ([^:]*): .*recovery_periods=([0-9]+).*/\1 \2: \3 periods/' $(RECOVERY_LOG)
	@! grep -E "exited with|no value" $(RECOVERY_LOG) >&2 || { echo "recovery: a case printed no figure" >&2; exit 1; }
	@test $$(grep -cE "recovery_periods=" $(RECOVERY_LOG)) -ge 18 || \
	    { echo "recovery: not every case printed its figure" >&2; exit 1; }

# the delay lock at each locked corner (the crossings run in CI)
.PHONY: lock
lock: setup extract
	signoff sim signoff/pawdsm.toml lock --corner tt --samples 0 --at fs_ua=50 --at temp=27 --out build/signoff/lock_tt
	signoff sim signoff/pawdsm.toml lock --corner ss_cold --samples 0 --at fs_ua=50 --at temp=-40 --out build/signoff/lock_ss_cold
	signoff sim signoff/pawdsm.toml lock --corner ff_hot --samples 0 --at fs_ua=50 --at temp=85 --out build/signoff/lock_ff_hot

PYTHON_EXE ?= python3
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# int1 drawn in Magic from the kit's device generators
layout: setup
	@mkdir -p build/layout && rm -f build/layout/int1.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/int1.tcl > build/layout/magic.log 2>&1 < /dev/null
	@test -s build/layout/int1.gds || { echo "layout: int1.gds was not written, see build/layout/magic.log" >&2; exit 1; }

# int1 as the modulator's benches simulate it: Magic's extraction (signoff extract, on int1's own
# configuration) with its parallel fingers merged into one device each, which signoff matches to
# the schematic again before every run of signoff/pawdsm.toml
extract: layout
	@mkdir -p build/extracted && rm -f build/extracted/int1.spice build/extracted/int1_merged.spice
	signoff extract signoff/int1.toml int1 > build/layout/extract.log 2>&1 || \
	    { cat build/layout/extract.log >&2; exit 1; }
	python3 layout/merge_fingers.py build/extracted/int1.spice build/extracted/int1_merged.spice

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/int1.gds doc/int1_layout.png

# the datasheet's curves; the ensembles are plotted as make spectrum and make model-ensemble left
# them, since rerunning them here would take hours
# With study=sndr the model's other rows print nothing, so signoff sim exits 1 on every such run.
# Its status is ignored, and scripts/plots.py holds each plotted sweep to the figures its run printed.
.PHONY: plots
plots: setup extract layout-plot
	python3 scripts/plots.py --check
	-signoff sim signoff/pawdsm.toml model --corner ss_cold,tt -j 2 --samples 0 --out build/signoff/plots_sndr \
	    --at fs_ua=50,12.5 --at study=sndr
	signoff sim signoff/pawdsm.toml zin --corner tt,ss_cold,ff_hot -j 3 --out build/signoff/plots_zin \
	    --at fs_ua=50,12.5
	signoff sim signoff/int1.toml int1_loop --corner tt,ss_cold,ff_hot --out build/signoff/plots_loop
	python3 scripts/plots.py --sndr-run build/signoff/plots_sndr

# the CIC through the kit's stock OpenROAD flow on two cores, into build/cic_flow
.PHONY: cic-flow
cic-flow: setup
	python3 flow/cic_flow.py

clean:
	rm -rf build
