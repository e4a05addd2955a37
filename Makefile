# ----------------------------------------------------------------------------
# Makefile    measureskew build, demonstration and tests
# ----------------------------------------------------------------------------

CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCKS   := block_mux block_lvc block_polarity block_tvc_amp block_latch block_core block_bias block_strobe
CORNERS  := typical,slow,fast
SKEWS    := -20,-5,5,20

.PHONY: all stimulus demo test unit signoff blocks clean

all: stimulus

# generated bench input
stimulus: benches/function_stimulus.inc

benches/function_stimulus.inc: benches/function_stimulus.py
	python3 $<

# whole detector at typical over a default skew sweep, both modes
demo: stimulus
	signoff sim signoff/measureskew.toml polarity --corner typical --at skew_ps=$(SKEWS) --at flip=0,1

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test: unit signoff

unit: stimulus
	python3 -m pytest -q tests

signoff: stimulus
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# block benches at every corner, for the design notes
blocks:
	@for bench in $(BLOCKS); do signoff sim signoff/measureskew.toml $$bench --corner $(CORNERS); done

clean:
	rm -rf build
