# mersteer build and checks

PYTHON ?= python3
JOBS ?= $(shell nproc)
GENERATED = netlist/csarray.spice netlist/decoder.spice netlist/mersteer.spice \
            benches/release.sp benches/lin.sp benches/decoder.sp benches/cell.sp benches/noise.sp

.PHONY: jobs all setup netlists sequencer layout tables test pytest signoff burst-tt blocks crossings gradient datasheet clean

all: netlists sequencer layout

# Parallel runs of each sign-off configuration
jobs:
	@echo $(JOBS)

# Python packages of the measurement code
setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# Typed-out netlists and decks
netlists: $(GENERATED)

netlist/%.spice: netlist/gen_%.py
	$(PYTHON) $<

netlist/csarray.spice: netlist/gen_csarray.py mersteer/placement.py
	$(PYTHON) $<

netlist/mersteer.spice: netlist/gen_top.py
	$(PYTHON) $<

benches/release.sp: benches/gen_release.py mersteer/burst.py mersteer/pattern.py
	$(PYTHON) $<

benches/noise.sp: benches/gen_noise.py benches/gen_lin.py
	$(PYTHON) $<

benches/%.sp: benches/gen_%.py
	$(PYTHON) $<

# Drawn current cell array (built, never committed)
layout: build/layout/csarray.gds

build/layout/csarray.gds: layout/csarray.py mersteer/placement.py
	$(PYTHON) layout/csarray.py

# Sequencer in kit cells, as the flow placed and routed it
sequencer: build/sequencer/sequencer.spice

build/sequencer/sequencer.spice: rtl/sequencer.sv synth/build_sequencer.sh $(wildcard synth/*.tcl synth/*.py) \
                                 $(wildcard flow/*.sh flow/*.mk flow/*.sdc flow/*.tcl)
	bash synth/build_sequencer.sh

# Sizing tables (slow; results are committed)
tables:
	$(PYTHON) design/sweep_mos.py
	$(PYTHON) design/sweep_delay.py

# The test command: measurement tests, then sign-off of every configuration
test: setup all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Block runs that the fits share start afresh with every sign-off
signoff: all
	@mkdir -p build/logs
	@rm -rf build/fit_runs
	@status=0; pids=""; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config (log in build/logs/$$name.log)"; \
	  signoff run $$config -j $(JOBS) > build/logs/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for log in build/logs/*.log; do echo "== $$log"; cat $$log; done; \
	exit $$status

# The typical burst with its figures and plot
burst-tt: setup all
	-signoff sim signoff/mersteer.toml burst --corner tt
	$(PYTHON) -m mersteer.plot build/signoff/mersteer.sim.burst/spec/burst/tt doc/burst_tt.png

# Block benches of the design review, at their corners
blocks: all
	signoff sim signoff/mersteer.toml decoder cell wake release --corner ss,ff --samples 0 -j $(JOBS)

clean:
	rm -rf build

# Shortest bench of each block at the crossings of the specification's ranges (outside CI)
CROSSINGS = slow_cold,slow_hot,fast_hot_low,ss_passives_low,ff_passives_high
crossings: all
	rm -rf build/crossings
	signoff sim crossings/crossings.toml decoder cell wake release pd --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings/blocks
	signoff sim crossings/crossings.toml lin --corner $(CROSSINGS) --samples 3 -j $(JOBS) --out build/crossings/lin
	$(PYTHON) -m mersteer.crossings build/crossings/blocks build/crossings/lin > build/crossings/table.rst
	@echo "crossings: table in build/crossings/table.rst"

# Gradient INL of the drawn arrangement
gradient: layout
	$(PYTHON) -m mersteer.gradient

# Datasheet table and curves from a finished `signoff run` (RUN, COMMIT and DATE name it)
RUN ?= build/signoff/mersteer
datasheet:
	$(PYTHON) -m mersteer.datasheet $(RUN) --commit $(COMMIT) --date $(DATE)
