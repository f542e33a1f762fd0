# pucsen build and test

PYTHON ?= python3
CONFIG := signoff/pucsen.toml
CORNER ?= tt
GAIN ?= 8

# one thread for each ngspice run
export OMP_NUM_THREADS := 1

.PHONY: all main test unit signoff core drawn extract layout-plots layout gmid estimate blocks crossings lock packages sim wake-up on-time pedestal noise offset-corners converter \
        plots area model-cards datasheet-rows linearity psrr-spectrum clean

all: main

# run the main bench, the whole circuit in a buck cycle, at typical in both ranges, and draw
# OUT into build/main/cycle.png; exits 0 when the function row is met in both ranges
main: lock packages extract
	$(PYTHON) -m benches.main

# run the start-up bench at ss_cold in both ranges (no other corner): the time from VIN at 90%
# to OUT within 1% of the swing of its pedestal, the datasheet's wake-up time
wake-up: lock packages extract
	signoff sim $(CONFIG) startup --corner ss_cold --at nominal_gain=8,24 --out build/wake-up

# sweep the on-time of the cycle bench at tt and the slow corners into doc/on_time.rst
on-time: lock packages layout
	$(PYTHON) design/datasheet/on_time.py

# run the gain bench with both bias schemes at every corner into doc/pedestal.rst
pedestal: lock packages layout
	$(PYTHON) design/datasheet/pedestal.py

# draw the datasheet plots of gain error, AC response, step and offset into doc/plot_*.png
plots: lock packages layout
	$(PYTHON) design/datasheet/plots.py

# take each drawn block's area from its sign-off report, and estimate any other block from its PCells
area: packages drawn
	$(PYTHON) design/datasheet/area.py

# fit the model at every corner, then sweep it from 0 to full scale into doc/linearity.rst
linearity: lock packages layout
	$(PYTHON) design/datasheet/linearity.py

# fit the model at every corner, then run its supply rejection from 10 kHz to 200 MHz into
# doc/psrr_spectrum.rst and doc/plot_psrr.png
psrr-spectrum: lock packages layout
	$(PYTHON) design/datasheet/psrr_spectrum.py

# run the noise bench at tt and ss_hot in both ranges into doc/noise_after.csv and doc/noise.rst
noise: lock packages extract
	$(PYTHON) design/datasheet/noise.py

# run 30 offset samples at every corner in both ranges with both bias schemes into doc/offset_corners.rst
offset-corners: lock packages extract
	$(PYTHON) design/datasheet/offset_corners.py

# run the model in a 2 MHz peak-current-mode buck at every card, both ranges, in continuous and
# discontinuous conduction, into doc/converter.rst and doc/plot_converter.png
converter: packages
	$(PYTHON) design/datasheet/converter.py

# install the Python packages when one is missing
packages:
	@$(PYTHON) -c "import numpy, pytest, matplotlib, gdstk" 2>/dev/null || $(PYTHON) -m pip install -q -r requirements.txt

# run one bench at one corner while designing: make sim BENCH=ac CORNER=ss_hot GAIN=24
sim: lock extract
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --at nominal_gain=$(GAIN)

test: layout unit drawn signoff

# draw every block; every sign-off of pucsen reads these GDS files
BLOCK_LAYOUTS := $(wildcard layout/pucsen_*.py)
layout: packages
	@for script in $(BLOCK_LAYOUTS); do \
	  name=$$(basename $$script .py); \
	  $(PYTHON) $$script build/gds/$$name.gds || exit 1; \
	done

# extract every drawn block through signoff and merge its parallel fingers into one device a
# schematic instance; the main configuration simulates the merged netlists, which run several
# times faster than one device a finger and carry the same nets, sizes and capacitors
extract: layout
	@for config in $(BLOCK_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff extract $$config $$name || exit 1; \
	  $(PYTHON) -m pucsen.netlist build/extracted/$$name.spice build/extracted/$${name}_merged.spice || exit 1; \
	done

# sign off each drawn block alone: DRC, LVS and its bench on the extracted netlist
BLOCK_CONFIGS := $(filter-out signoff/pucsen.toml signoff/pucsen.limits.toml,$(wildcard signoff/pucsen_*.toml))
drawn: layout
	@status=0; for config in $(BLOCK_CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

# sign off the core alone
core: layout
	signoff run signoff/pucsen_core.toml

# draw each block's layout into doc/BLOCK_layout.png
layout-plots: layout
	@for script in $(BLOCK_LAYOUTS); do \
	  name=$$(basename $$script .py); \
	  $(PYTHON) layout/plot.py build/gds/$$name.gds doc/$${name}_layout.png || exit 1; \
	done

unit:
	$(PYTHON) -m pytest -q tests

signoff: lock extract
	signoff run $(CONFIG)

# the limits are locked; the project keeps an equal copy
lock:
	@test -f signoff/pucsen.limits.toml || { echo "signoff/pucsen.limits.toml is missing"; exit 1; }

gmid:
	$(PYTHON) design/gmid/sweep.py

# compare the estimator's loop poles, crossover and margin with ngspice at typical on the
# extracted blocks, then place the compensation (PLACE_CORNERS=ss_hot,ff_cold for the corners)
ESTIMATE_OUT ?= build/estimate
PLACE_CORNERS ?= tt
estimate: lock packages extract
	$(PYTHON) design/estimate/compare.py --out $(ESTIMATE_OUT)
	$(PYTHON) design/estimate/place.py --corner $(PLACE_CORNERS) --out $(ESTIMATE_OUT)

# run the benches and block testbenches at the crossings outside the locked corners (build/crossings)
crossings: lock packages layout
	$(PYTHON) design/crossings/run.py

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

# fit the model at every corner in both ranges into model/cards
model-cards: lock packages layout
	$(PYTHON) -m benches.model_card

# write the datasheet's table of rows from the reports of make test
datasheet-rows:
	$(PYTHON) design/datasheet/rows.py

clean:
	rm -rf build
