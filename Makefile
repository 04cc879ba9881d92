SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt slow fast sf_cold fs_cold
BUILD := build

.PHONY: all layout loop loop-full test logic measure-tests signoff pending ring-corners plots benches dev-loop clean

all: logic model

# the logic: lint, synthesis, the Icarus reset test, smoke benches, the d_cosim build
include tb/Makefile.frag

# the C++ loop model around the Verilated logic
include model/Makefile.frag

# corner crossings, outside CI
include bench/crossings.mk

# the drawn ring
include layout/Makefile.frag

logic: rtl-check

# the main job
loop:
	signoff sim signoff/vanramp.toml loop --corner tt

# the single whole-transistor settling run (over 30 minutes a corner), recorded, not in CI
loop-full:
	LOOP_FORM=full signoff sim signoff/vanramp.toml loop --corner tt

# the tests: what CI runs
test: logic model model-test measure-tests layout signoff pending

# the project's own measurement code: known signals, garbled and missing inputs
measure-tests:
	python3 -m unittest discover -s tests -p 'test_*.py'

signoff:
	@status=0; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || status=1; done; exit $$status

pending:
	@echo "== signoff/pending: open items, each still run and printed"; cat signoff/pending

# longer sweeps, results recorded in doc/
ring-corners:
	@for c in $(CORNERS); do signoff sim signoff/vanramp.toml ring --corner $$c | tee $(BUILD)/ring.$$c.txt; done

benches:
	@for b in bias bbpd prop dac ring div buf duty; do signoff sim signoff/vanramp.toml $$b --corner $(or $(CORNER),tt); done

# the development deck: the loop flow around a behavioural core (never a signoff row)
dev-loop:
	bash bench/dev/run_behav.sh

plots:
	python3 bench/plot_ring.py build/signoff/vanramp.sim.ring/spec/ring/tt/run.log doc/plots/ring_tuning.png
	python3 bench/plot_lock.py
	python3 bench/plot_agree.py build/signoff/vanramp.sim.loop/spec/loop/tt
	python3 bench/plot_noise.py build/signoff/vanramp.sim.model/spec/model/tt

clean:
	rm -rf $(BUILD)
