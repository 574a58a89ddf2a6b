VENV := .venv
PYTHON := $(CURDIR)/$(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# signoff's post lines and command benches call python3, which must be the environment's.
# The EDA tools install under /usr/local/bin, which a bare environment leaves off PATH.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH):/usr/local/bin

.PHONY: osc check test signoff readme views tables crossings residual mismatch layout plot datasheet clean

# Python environment, the first prerequisite of every target that runs Python
$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

osc: $(VENV)/ready layout
	signoff sim signoff/whirl.toml osc --corner tt --samples 0 --out build/osc

check: test signoff
	$(PYTHON) doc/figures.py --check
	@echo "signoff/pending:"
	@cat signoff/pending

# The result tables of the README and the datasheet, written from the runs in build/signoff,
# which this target does not start
readme: $(VENV)/ready
	$(PYTHON) doc/figures.py

test: $(VENV)/ready
	$(PYTHON) -m pytest tests -q

# Every configuration is run whole, so one that fails does not hide the next. They run side
# by side, each into its own log with its time, and the logs are printed when all are done.
# whirl.toml is the longest and its last rows run few processes, so the others run at a
# lower priority and fill its gaps instead of slowing it.
signoff: $(VENV)/ready layout
	@mkdir -p build/logs; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  priority=10; [ $$name = whirl ] && priority=0; \
	  ( start=$$(date +%s); nice -n $$priority signoff run $$config; code=$$?; \
	    echo "$$config took $$(( $$(date +%s) - start )) s"; exit $$code ) > build/logs/$$name.log 2>&1 & \
	  echo $$! > build/logs/$$name.pid; \
	done; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  wait $$(cat build/logs/$$name.pid) || status=1; \
	  cat build/logs/$$name.log; \
	done; exit $$status

BLOCKS := whirl_bias whirl_opamp whirl_conv whirl_tempco whirl_core
GDS := $(BLOCKS:%=build/gds/%.gds)

layout: $(GDS) build/gds/whirl_top.gds build/lef/whirl_top.lef

build/gds/whirl_top.gds: $(GDS)

build/lef/whirl_top.lef: $(VENV)/ready views/lef.py build/gds/whirl_top.gds
	$(PYTHON) views/lef.py

build/gds/%.gds: $(VENV)/ready layout/%.py layout/primitives.py cells/%.spice
	$(PYTHON) layout/$*.py

build/gds/whirl_core.gds: cells/whirl_load.spice cells/whirl_stage.spice

plot: layout
	$(PYTHON) layout/plot.py whirl_core whirl_top

# Outside CI. The Verilog view's half periods, from the model bench at tt (1.8 V, 27 C) of the
# last full run, which this target does not start.
views: $(VENV)/ready
	$(PYTHON) views/verilog.py

tables: $(VENV)/ready
	$(PYTHON) sizing/sweep_mos.py
	$(PYTHON) sizing/delay_table.py
	$(PYTHON) sizing/trim_table.py

# Outside CI. signoff sim reports a miss of freq_typ away from tt, so its status is not used;
# the table script fails when any run is missing.
JOBS ?= 6
CROSSING_CORNERS := ss,ff,sf,fs,ss_rc_low,ff_rc_high
TEMP_CORNERS := tt,ss,ff,sf,fs,ss_rc_low,ff_rc_high
crossings: $(VENV)/ready $(GDS)
	mkdir -p build
	-signoff sim sizing/crossings.toml osc loop startup --corner $(CROSSING_CORNERS) \
	  --at vdd=1.62,1.98 --at temp=-40,125 --samples 0 -j $(JOBS) --out build/crossings > build/crossings.log 2>&1
	-signoff sim sizing/crossings.toml temp --corner $(TEMP_CORNERS) \
	  --at vdd=1.62,1.98 --at temp=27 --samples 0 -j $(JOBS) --out build/crossings_temp > build/crossings_temp.log 2>&1
	$(PYTHON) -m whirl.crossings build/crossings.log build/crossings_temp.log $(TEMP_CORNERS) doc/crossings.md build/crossings/netlists

# Outside CI. The model bench at nine process corners, all at 1.8 V and 27 C, then the sweep
# between them, written to doc/trim_residual.md.
RESIDUAL_CORNERS := tt,ss,ff,tt_rc_low,tt_rc_high,ss_rc_typical,ss_rc_low,ff_rc_typical,ff_rc_high
residual: $(VENV)/ready $(GDS)
	mkdir -p build
	signoff sim sizing/residual.toml model --corner $(RESIDUAL_CORNERS) --at vdd=1.8 --at temp=27 \
	  -j $(JOBS) --out build/residual > build/residual.log 2>&1
	$(PYTHON) sizing/trim_residual.py

# Outside CI. Fixed-seed mismatch samples of the osc bench at ss and ff on the extracted blocks,
# written to doc/frequency_mismatch.md. signoff sim's status is not used, since the record
# gives each corner's verdict and its script fails when a sample is missing.
MISMATCH_SAMPLES := 60
MISMATCH_SEED := 29
MISMATCH_COMMAND = signoff sim sizing/mismatch.toml osc --corner ss,ff --samples $(MISMATCH_SAMPLES) \
  --seed $(MISMATCH_SEED) -j $(JOBS) --out build/mismatch
mismatch: $(VENV)/ready $(GDS)
	mkdir -p build
	-$(MISMATCH_COMMAND) > build/mismatch.log 2>&1
	$(PYTHON) sizing/mismatch_record.py --samples $(MISMATCH_SAMPLES) --seed $(MISMATCH_SEED) \
	  --command "$(MISMATCH_COMMAND)"

# Plots of the last full run, which this target does not start. The supply-step plot
# is added when build/datasheet holds a run of sizing/datasheet.toml.
datasheet: plot
	$(PYTHON) doc/datasheet.py build/signoff/whirl --residual build/residual

clean:
	rm -rf build spec .pytest_cache
