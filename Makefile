CONFIG := signoff/pll.toml
CORNER := tt
PYTHON := python3
SIM := signoff sim $(CONFIG)

.PHONY: all deps loop test pytest signoff vco pump duty divider plots crossings model-params pump-renamed clean

all: loop

deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# CLOSED LOOP AT TYPICAL
loop: deps
	$(SIM) loop --corner $(CORNER)
	cp build/signoff/pll.sim.loop/spec/loop/$(CORNER)/lock_transient.png doc/img/lock_transient.png

# TESTS AND SIGN-OFF
test: deps pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		signoff run $$config || status=1; \
	done; \
	echo "Pending (signoff/pending):"; cat signoff/pending; exit $$status

# BENCHES, ONE CORNER AT A TIME
vco pump duty divider: deps
	$(SIM) $@ --corner $(CORNER) --samples 0

# CROSSINGS OF THE RANGES, OUTSIDE CI
JOBS := 2
CROSSINGS := ss_cold,ff_hot_low,ss_rc_low,ff_rc_high
BLOCK_BENCHES := vco divider dcc ring_start d2s comparator duty_detector pfd charge_pump bias loop_filter

crossings: deps
	signoff sim bench/crossings.toml $(BLOCK_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings

plots: vco
	$(PYTHON) -m bench.plot_vco build/signoff/pll.sim.vco/spec/vco/$(CORNER)/tuning.csv --output doc/img/vco_tuning.png

# LOOP PARAMETERS FOR THE LOGIC BENCH
# The model bench at each corner, its measured parameters copied into tests/cases. A run whose rows
# miss still writes its parameters, so only a missing file stops the target.
MODEL_RUN := build/signoff/pll.sim.model/spec/model
model-params: deps
	@for corner in tt ss_hot ff_cold; do \
		$(SIM) model --corner $$corner; \
		$(PYTHON) -m bench.model case $(MODEL_RUN)/$$corner/model_parameters.json tests/cases/loop_$$corner.json || exit 1; \
	done

# RENAMED DEVICES, OUTSIDE CI
# An extraction renumbers devices, so each bench must give the same figures on copies of the cells
# whose every device is renamed. Add a bench to RENAMED_BENCHES once it reads ports and nets only.
RENAMED := build/renamed
RENAMED_CELLS := charge_pump loop_filter
RENAMED_BENCHES := pump
pump-renamed: deps
	rm -rf $(RENAMED)
	$(PYTHON) -m bench.pump rename $(RENAMED) $(RENAMED_CELLS)
	@for bench in $(RENAMED_BENCHES); do \
		$(SIM) $$bench --corner tt --samples 0 --out $(RENAMED)/schematic/$$bench || exit 1; \
		signoff sim $(RENAMED)/pll.toml $$bench --corner tt --samples 0 --out $(RENAMED)/renamed/$$bench || exit 1; \
	done
	$(PYTHON) -m bench.pump compare $(RENAMED)/schematic $(RENAMED)/renamed

clean:
	rm -rf build
