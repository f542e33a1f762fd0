# pucsen build and test

PYTHON ?= python3
CONFIG := signoff/pucsen.toml
CORNER ?= tt
GAIN ?= 8

# one thread for each ngspice run
export OMP_NUM_THREADS := 1

.PHONY: all cycle test unit signoff gmid estimate blocks lock sim clean layout core

all: cycle

# run the main bench, the whole circuit in a buck cycle, at typical in both ranges
cycle: lock
	signoff sim $(CONFIG) cycle --corner tt --at nominal_gain=8
	signoff sim $(CONFIG) cycle --corner tt --at nominal_gain=24

# run one bench at one corner while designing: make sim BENCH=ac CORNER=ss_hot GAIN=24
sim: lock
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --at nominal_gain=$(GAIN)

test: layout unit core signoff

# draw the core; every sign-off of pucsen reads this GDS
layout:
	$(PYTHON) layout/pucsen_core.py build/gds/pucsen_core.gds

# sign off the drawn core alone: DRC, LVS and its bench on the extracted netlist
core: layout
	signoff run signoff/pucsen_core.toml

unit:
	$(PYTHON) -m pytest -q tests

signoff: lock
	signoff run $(CONFIG)

# the limits are locked; the project keeps an equal copy
lock:
	@test -f signoff/pucsen.limits.toml || { echo "signoff/pucsen.limits.toml is missing"; exit 1; }

gmid:
	$(PYTHON) design/gmid/sweep.py

# compare the estimator's loop poles with ngspice at typical, then sweep the Miller capacitors
estimate: lock
	$(PYTHON) design/estimate/compare.py
	$(PYTHON) design/estimate/place.py

# run the block testbenches by hand, each in its own folder
BLOCKS := $(wildcard benches/blocks/*.sp)
blocks:
	@for deck in $(BLOCKS); do \
	  name=$$(basename $$deck .sp); mkdir -p build/blocks/$$name; \
	  cp $$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/blocks/$$name/; \
	  echo "blocks: $$name"; \
	  (cd build/blocks/$$name && PDK=ihp-sg13g2 ngspice -b ../../../$$deck > run.log 2>&1) || exit 1; \
	  grep ' = ' build/blocks/$$name/run.log; \
	done

clean:
	rm -rf build
