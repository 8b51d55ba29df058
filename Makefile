# metsdd: build, benches and checks
SIGNOFF   ?= signoff
PYTHON    ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
GDS       := build/layout/csa_core.gds
CONFIG    := signoff/metsdd.toml
COSIM     := build/cosim/metsdd_seq_cosim.so
RTL       := rtl/metsdd_seq.sv rtl/metsdd_seq_cosim.v
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cosim gds typ enc wakeup test check crossings i0-spread wakeup-low-leakage layout model sweep-tau clean

all: cosim gds

# sequencer for d_cosim, built from source by Verilator
cosim: $(COSIM)

$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cp $(RTL) build/cosim/
	cd build/cosim && ngspice vlnggen -- -Wall -Wno-DECLFILENAME metsdd_seq_cosim.v metsdd_seq.sv > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	test -f $(COSIM) || { cat build/cosim/vlnggen.log; exit 1; }

# drawn core, from its klayout.db script
gds: $(GDS)

$(GDS): layout/csa_core.py
	@test -n "$(KLAYOUT_PYTHON)" || { echo "make gds: set PYTHON_EXE to a Python with the klayout module"; exit 1; }
	@mkdir -p build/layout
	$(KLAYOUT_PYTHON) layout/csa_core.py $@

# the drawn core: DRC in both of the kit's decks, Magic extraction and netgen LVS, one core
layout: gds
	$(SIGNOFF) extract signoff/csa_core.toml csa_core
	$(SIGNOFF) run signoff/csa_core.toml --only drawn -v -j 1
	$(KLAYOUT_PYTHON) layout/plot.py

# whole channel at typical: 1 fC at 10 pA, gain, peaking time and power
typ: cosim
	$(SIGNOFF) sim $(CONFIG) channel --corner typ

# ENC at typical from .noise, over the shaper peak for one delivered electron
enc: cosim
	@mkdir -p build
	$(SIGNOFF) sim $(CONFIG) enc --corner typ --samples 0 | tee build/enc.log
	@grep -o "enc_e=[0-9.]*" build/enc.log | sed -e 's/enc_e=/ENC = /' -e 's/$$/ e- rms (.noise result, typ, schematic)/'

# power-down to ready at 100 pA, sequencer in d_cosim
wakeup: cosim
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

# everything from source, the unit tests, then every configuration whole
# Only PASS or OPEN (every failure listed in signoff/pending) lets the check through.
check: cosim gds test
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config 2>&1 | tee build/signoff-$$name.log; \
	  verdict=$$(tail -n 1 build/signoff-$$name.log); \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "check: $$config ended with '$$verdict'"; exit 1;; esac; \
	done

model sweep-tau:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1

clean:
	rm -rf build
