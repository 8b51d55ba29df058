# metsdd: build, benches and checks
SIGNOFF   ?= signoff
PYTHON    ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
BLOCKS    := csa_core shaper bias_dist reset_sw level_shift
GDS       := $(BLOCKS:%=build/layout/%.gds)
CONFIG    := signoff/metsdd.toml
COSIM     := build/cosim/metsdd_seq_cosim.so
RTL       := rtl/metsdd_seq.sv rtl/metsdd_seq_cosim.v
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cosim gds typ enc wakeup test check crossings i0-spread wakeup-low-leakage datasheet layout model sweep-tau model-records seq clean

all: cosim gds seq

# sequencer for d_cosim, built from source by Verilator
cosim: $(COSIM)

$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cp $(RTL) build/cosim/
	cd build/cosim && ngspice vlnggen -- -Wall -Wno-DECLFILENAME metsdd_seq_cosim.v metsdd_seq.sv > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	test -f $(COSIM) || { cat build/cosim/vlnggen.log; exit 1; }

# routed sequencer from the stock ORFS flow, and its gate netlist as SPICE for the pd bench
seq:
	$(PYTHON) flow/seq_flow.py build/seq --spice build/seq/metsdd_seq.spice

# drawn blocks, each from its own klayout.db script (layout/rows.py holds the steps they share)
gds: $(GDS)

# The kit's PCell library writes and removes a fixed file in /tmp as it loads, so two scripts loading
# it at once (the planted faults build their copies side by side) break each other: one lock for all.
PCELL_LOCK ?= /tmp/metsdd-pcell.lock

build/layout/%.gds: layout/%.py layout/rows.py
	@test -n "$(KLAYOUT_PYTHON)" || { echo "make gds: set PYTHON_EXE to a Python with the klayout module"; exit 1; }
	@mkdir -p build/layout
	flock $(PCELL_LOCK) $(KLAYOUT_PYTHON) layout/$*.py $@

# every drawn block: DRC in both of the kit's decks, Magic extraction and netgen LVS, one core, and a
# picture of each layout in doc/
layout: gds
	@for block in $(BLOCKS); do \
	  $(SIGNOFF) extract signoff/$$block.toml $$block || exit 1; \
	  $(SIGNOFF) run signoff/$$block.toml --only drawn -v -j 1 || exit 1; \
	  $(KLAYOUT_PYTHON) layout/plot.py build/layout/$$block.gds doc/$${block}_layout.png || exit 1; \
	done

# whole channel at typical: 1 fC at 10 pA, gain, peaking time and power
typ: cosim gds
	$(SIGNOFF) sim $(CONFIG) channel --corner typ

# ENC at typical from .noise, over the shaper peak for one delivered electron, in each range and leakage of the rows
enc: cosim gds
	@mkdir -p build
	$(SIGNOFF) sim $(CONFIG) enc --corner typ --samples 0 | tee build/enc.log
	@sed -n -e 's/^enc \([^:]*\):.*enc_e=\([0-9.]*\).*/ENC = \2 e- rms (.noise result, \1, csa_core extracted)/p' build/enc.log

# power-down to ready at 100 pA, sequencer in d_cosim
wakeup: cosim gds
	$(SIGNOFF) sim $(CONFIG) wakeup --corner typ --samples 0

test:
	$(PYTHON) -m pytest -q tests

# outside CI, into doc/: the shortest benches at the crossings of the ranges, I0 over mismatch, and
# the wake-up at 1 pA and over mismatch
crossings: cosim gds
	$(PYTHON) scripts/crossings.py 4

i0-spread: gds
	$(PYTHON) scripts/i0_spread.py 4

wakeup-low-leakage: cosim gds
	$(PYTHON) scripts/wakeup_low_leakage.py 4

# the datasheet's curves into doc/datasheet_*.png and doc/datasheet_runs.rst, two simulations at a time
datasheet: cosim gds
	$(PYTHON) scripts/datasheet.py 2

# everything from source, the unit tests, then every configuration whole, all at once: the block
# configurations are short and fill the cores that the channel's long runs leave idle. Each log is
# printed whole afterwards, and only PASS or OPEN (every failure listed in signoff/pending) lets the
# check through.
check: cosim gds seq test
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( $(SIGNOFF) run $$config > build/signoff-$$name.log 2>&1 ) & \
	done; wait
	@status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  cat build/signoff-$$name.log; \
	  verdict=$$(tail -n 1 build/signoff-$$name.log); \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "check: $$config ended with '$$verdict'"; status=1;; esac; \
	done; \
	exit $$status

# behavioural model: fitted from block simulations and checked at 1 fC at every corner
model: gds
	@rm -rf build/model
	@status=0; \
	for corner in typ slow_cold slow_hot fast_cold fast_hot; do \
	  $(SIGNOFF) sim -j 1 --out build/model/$$corner $(CONFIG) model --corner $$corner --samples 0 || status=1; \
	done; \
	$(PYTHON) -m metsdd.model table $(addprefix build/model/,typ slow_cold slow_hot fast_cold fast_hot) || status=1; \
	exit $$status

# outside CI, into doc/: ENC against peaking time, and the model's long records
sweep-tau: gds
	$(PYTHON) scripts/sweep_tau.py

model-records: gds
	$(PYTHON) scripts/model_records.py

clean:
	rm -rf build
