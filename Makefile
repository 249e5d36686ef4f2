CONFIG := signoff/pll.toml
CORNER := tt
PYTHON := python3
SIM := signoff sim $(CONFIG)

.PHONY: all deps gds pex loop noise test pytest signoff vco pump duty divider plots crossings model-params pump-renamed flow clean

all: loop

deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# WATCHED BENCH RUNS
# signoff shows a command bench's output only when the run ends, so the bench's own progress log is
# followed while it runs. signoff's rows are printed whatever they read and make test judges them,
# so the target fails only where the bench did not finish.
define watched
	@mkdir -p build doc/img; rm -f $(2)/progress.log; \
	$(SIM) $(1) --corner $(CORNER) > build/$(1)_$(CORNER).txt 2>&1 & sim=$$!; \
	tail -n +1 -F --pid=$$sim $(2)/progress.log 2>/dev/null; \
	wait $$sim; cat build/$(1)_$(CORNER).txt; \
	if [ -f $(2)/$(3) ]; then cp $(2)/$(3) doc/img/$(3) && echo "plot copied to doc/img/$(3)"; fi; \
	grep -qx finished $(2)/progress.log 2>/dev/null || { echo "$(1): the run did not finish, see $(2)"; exit 1; }
endef

# CLOSED LOOP AT TYPICAL
LOOP_RUN = build/signoff/pll.sim.loop/spec/loop/$(CORNER)
loop: deps pex
	$(call watched,loop,$(LOOP_RUN),lock_transient.png)

# PHASE NOISE BY SOURCE
NOISE_RUN = build/signoff/pll.sim.noise/spec/noise/$(CORNER)
noise: deps pex
	$(call watched,noise,$(NOISE_RUN),phase_noise.png)

# LAYOUT
# The charge pump's GDS is built from its script and never committed.
LAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)

gds:
	$(LAYOUT_PYTHON) layout/charge_pump.py build/gds/charge_pump.gds

# The netlist that every bench simulates: Magic's extraction of the GDS, with each transistor's
# fingers merged back into one device as the schematic writes it; every wire capacitance is kept.
pex: gds
	signoff extract signoff/charge_pump.toml charge_pump -D pex=
	mkdir -p build/pex
	$(PYTHON) layout/merge_fingers.py build/extracted/charge_pump.spice build/pex/charge_pump.spice

# TESTS AND SIGN-OFF
test: deps pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: pex
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		signoff run $$config || status=1; \
	done; \
	echo "Pending (signoff/pending):"; cat signoff/pending; exit $$status

# BENCHES, ONE CORNER AT A TIME
vco pump duty divider: deps pex
	$(SIM) $@ --corner $(CORNER) --samples 0

# CROSSINGS OF THE RANGES, OUTSIDE CI
JOBS := 2
CROSSINGS := ss_cold,ff_hot_low,ss_rc_low,ff_rc_high
BLOCK_BENCHES := vco divider dcc ring_start d2s comparator duty_detector pfd charge_pump bias loop_filter

crossings: deps
	signoff sim bench/crossings.toml $(BLOCK_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings

plots: vco gds
	$(PYTHON) -m bench.plot_vco build/signoff/pll.sim.vco/spec/vco/$(CORNER)/tuning.csv --output doc/img/vco_tuning.png
	$(LAYOUT_PYTHON) layout/plot.py build/gds/charge_pump.gds doc/img/charge_pump_layout.png

# LOOP PARAMETERS FOR THE LOGIC BENCH
# The model bench at each corner, its measured parameters copied into tests/cases. A run whose rows
# miss still writes its parameters, so only a missing file stops the target.
MODEL_RUN := build/signoff/pll.sim.model/spec/model
model-params: deps pex
	@for corner in tt ss_hot ff_cold; do \
		$(SIM) model --corner $$corner; \
		$(PYTHON) -m bench.model case $(MODEL_RUN)/$$corner/model_parameters.json tests/cases/loop_$$corner.json || exit 1; \
	done

# RENAMED DEVICES, OUTSIDE CI
# An extraction renumbers devices, so each bench must give the same figures on copies of the cells
# whose every device is renamed. Add a bench to RENAMED_BENCHES once it reads ports and nets only.
# A row that misses makes signoff sim fail, so the comparison judges the runs: every bench must
# have finished and printed its figures on both sides. The pump is simulated from its extraction,
# which renumbers its devices already, so only the filter is renamed.
RENAMED := build/renamed
RENAMED_CELLS := loop_filter
RENAMED_BENCHES := pump model noise
pump-renamed: deps pex
	rm -rf $(RENAMED)
	$(PYTHON) -m bench.pump rename $(RENAMED) $(RENAMED_CELLS)
	@for bench in $(RENAMED_BENCHES); do \
		$(SIM) $$bench --corner tt --samples 0 --out $(RENAMED)/schematic/$$bench; \
		signoff sim $(RENAMED)/pll.toml $$bench --corner tt --samples 0 --out $(RENAMED)/renamed/$$bench; \
	done; true
	$(PYTHON) -m bench.pump compare $(RENAMED)/schematic $(RENAMED)/renamed $(RENAMED_BENCHES)

# STOCK OPENROAD FLOW ON THE CONTROL LOGIC
flow:
	$(PYTHON) -m bench.flow

clean:
	rm -rf build
