# pucsen build and test

PYTHON ?= python3
CONFIG := signoff/pucsen.toml
CORNER ?= tt
GAIN ?= 8

.PHONY: all cycle test unit signoff gmid lock sim clean

all: cycle

# run the main bench, the whole circuit in a buck cycle, at typical in both ranges
cycle: lock
	signoff sim $(CONFIG) cycle --corner tt --at nominal_gain=8
	signoff sim $(CONFIG) cycle --corner tt --at nominal_gain=24

# run one bench at one corner while designing: make sim BENCH=ac CORNER=ss_hot GAIN=24
sim: lock
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --at nominal_gain=$(GAIN)

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: lock
	signoff run $(CONFIG)

# the limits are locked; the project keeps an equal copy
lock:
	@test -f signoff/pucsen.limits.toml || { echo "signoff/pucsen.limits.toml is missing"; exit 1; }

gmid:
	$(PYTHON) design/gmid/sweep.py

clean:
	rm -rf build
