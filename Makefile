CONFIG := signoff/pll.toml
CORNER := tt
PYTHON := python3
SIM := signoff sim $(CONFIG)

.PHONY: all deps loop test pytest signoff vco pump duty divider plots crossings clean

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

clean:
	rm -rf build
