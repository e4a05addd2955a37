# ----------------------------------------------------------------------------
# Makefile    measureskew build, demonstration and tests
# ----------------------------------------------------------------------------

CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCKS   := block_mux block_lvc block_bias block_strobe
CORE_BLOCKS := block_polarity block_tvc_amp block_latch block_core
CORNERS  := typical,slow,fast
CROSSED  := ss_cold_rlow,ff_hot_low,ff_hot_high,tt_cold_high
SKEWS    := -20,-5,5,20

.PHONY: all setup stimulus gds sequencer demo test unit signoff blocks crossed lanes accuracy budget datasheet clean

all: stimulus

# tools of the machine image, and the Python packages the tests import
setup:
	@for tool in ngspice signoff python3 magic iverilog vvp yosys openroad sta klayout; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not installed" >&2; exit 1; }; done
	@python3 -c "import pytest" 2>/dev/null || python3 -m pip install --quiet --disable-pip-version-check pytest==9.2.0 \
	  || { echo "pip refused pytest; installing Debian's python3-pytest" >&2; \
	       apt-get update -q >/dev/null && DEBIAN_FRONTEND=noninteractive apt-get install -y -q python3-pytest >/dev/null; } \
	  || { echo "error: pytest could not be installed" >&2; exit 1; }

# generated bench input
stimulus: benches/function_stimulus.inc

stimulus: benches/function_lanes_stimulus.inc

benches/function_stimulus.inc benches/function_lanes_stimulus.inc &: benches/function_stimulus.py
	python3 $<

# synthesised sequencer for the function bench, from the stock flow's synthesis, rebuilt on every call
SEQUENCER    := build/sequencer
CELL_VERILOG := $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
ORFS         := $(or $(FLOW_HOME),/opt/orfs/flow)

sequencer:
	rm -rf $(SEQUENCER)
	mkdir -p $(SEQUENCER)
	env -u MAKEFLAGS -u MAKELEVEL $(MAKE) -C $(ORFS) DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	  WORK_HOME=$(CURDIR)/$(SEQUENCER) NUM_CORES=1 synth > $(SEQUENCER)/synth.log 2>&1 \
	  || { tail -20 $(SEQUENCER)/synth.log >&2; echo "error: rtl/sequencer.sv did not synthesise" >&2; exit 1; }
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.05 -s sequencer_cosim -o $(SEQUENCER)/sequencer.vvp \
	  rtl/sequencer_cosim.v $(SEQUENCER)/results/sky130hd/sequencer/base/1_2_yosys.v \
	  $(CELL_VERILOG)/primitives.v $(CELL_VERILOG)/sky130_fd_sc_hd.v

# core layout from Magic's device generators, rebuilt on every call (a few
# seconds) so that a patched script is never judged by an old GDS
MAGICRC := $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.tech/magic/sky130A.magicrc

gds:
	@mkdir -p build/gds
	rm -f build/gds/skew_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/skew_core.tcl > build/gds/skew_core.log 2>&1 </dev/null
	@if grep -q "^Error" build/gds/skew_core.log || [ ! -s build/gds/skew_core.gds ]; then \
	  cat build/gds/skew_core.log >&2; echo "error: layout/skew_core.tcl did not write the GDS" >&2; exit 1; fi

# picture of the core layout for the datasheet
doc/skew_core_layout.png: layout/png.py gds
	klayout -zz -r layout/png.py

# whole detector at typical over a default skew sweep, both modes, each decision printed as lead or lag
demo: setup stimulus gds
	signoff sim signoff/measureskew.toml polarity --corner typical --at skew_ps=$(SKEWS) --at flip=0,1 | python3 benches/demo.py

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test: gds sequencer unit signoff

unit: setup stimulus
	python3 -m pytest -q tests

# both configurations at once, so that the core's checks overlap the detector's last runs; each log is
# printed whole once its run has ended
signoff: setup stimulus gds sequencer
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(CONFIGS); do name=$$(basename $$config .toml); \
	  signoff run $$config > build/logs/$$name.log 2>&1 & pids="$$pids $$name:$$!"; done; \
	for entry in $$pids; do wait $${entry#*:} || status=1; cat build/logs/$${entry%%:*}.log; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# block benches at every corner, for the design notes
blocks: setup gds
	@for bench in $(BLOCKS); do signoff sim signoff/measureskew.toml $$bench --corner $(CORNERS); done
	@for bench in $(CORE_BLOCKS); do signoff sim signoff/skew_core.toml $$bench --corner $(CORNERS); done

# block benches and polarity at the crossed corners of benches/crossed.toml,
# outside CI (about 15 minutes on two processes); results go in the design notes
crossed: setup stimulus gds
	signoff sim benches/crossed.toml $(BLOCKS) $(CORE_BLOCKS) --corner $(CROSSED) -j 2 --out build/crossed/blocks
	signoff sim benches/crossed.toml polarity --corner $(CROSSED) --at skew_ps=5,-5 --at flip=0,1 -j 2 --out build/crossed/polarity

# the offset search with a 2 ps step cap and reltol 1e-5, against the figure of a normal run; and three
# mismatch samples searched to 0.05 ps, against their figures interpolated inside a 2.1 ps bracket
accuracy: setup gds
	SKEW_SEARCH_STEP_PS=2 SKEW_SEARCH_RELTOL=1e-5 signoff sim signoff/measureskew.toml offset --corner slow,typical --at flip=0,1 --samples 0 --out build/accuracy
	signoff sim signoff/measureskew.toml offset --corner typical --at flip=0,1 --samples 3 --out build/accuracy/samples
	SKEW_SEARCH_SAMPLE_FULL=1 signoff sim signoff/measureskew.toml offset --corner typical --at flip=0,1 --samples 3 --out build/accuracy/samples_full

# every lane in both modes at every corner, too long for CI; its results go in the design notes
lanes: setup stimulus gds
	signoff sim signoff/measureskew.toml function_lanes --corner $(CORNERS)

# results and run-time tables of README.md and the datasheet, and the datasheet's plots, from the folders that
# make test left; RUN names that run in the text, for example RUN="the clean-clone run of commit abc1234"
datasheet:
	@test -n "$(RUN)" || { echo "error: name the run, for example make datasheet RUN=\"the run of commit abc1234\"" >&2; exit 1; }
	@/usr/bin/python3 -c "import matplotlib" 2>/dev/null || { apt-get update -q >/dev/null && \
	  DEBIAN_FRONTEND=noninteractive apt-get install -y -q python3-matplotlib >/dev/null; }
	/usr/bin/python3 doc/plots.py build/signoff/measureskew
	python3 doc/results.py "$(RUN)" build/signoff/measureskew build/signoff/skew_core

clean:
	rm -rf build

# mismatch budget at typical, both modes: device sigmas from a seeded run of
# each device alone, sensitivities from probe copies of the netlist (about an
# hour on two processes, never part of CI)
BUDGET := build/budget
budget: setup stimulus gds
	signoff sim signoff/measureskew.toml budget_offset --corner typical --at flip=0 -j 1 --out $(BUDGET)/base0 & pid=$$!; \
	signoff sim signoff/measureskew.toml budget_offset --corner typical --at flip=1 -j 1 --out $(BUDGET)/base1 \
	  && wait $$pid
	python3 benches/budget/sigma.py $(BUDGET)/base0/spec/budget_offset/typical_flip_0.0/run.sp $(BUDGET)/sigma cells > $(BUDGET)/sigma.txt
	python3 benches/budget/sensitivity.py $(BUDGET)/base0/spec/budget_offset/typical_flip_0.0 $(BUDGET)/mode0 auto 0 > $(BUDGET)/mode0.txt & pid=$$!; \
	python3 benches/budget/sensitivity.py $(BUDGET)/base1/spec/budget_offset/typical_flip_1.0 $(BUDGET)/mode1 auto 1 > $(BUDGET)/mode1.txt \
	  && wait $$pid
	python3 benches/budget/budget.py $(BUDGET)/sigma.txt $(BUDGET)/mode0.txt $(BUDGET)/mode1.txt | tee $(BUDGET)/table.md
