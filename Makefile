# nervelane build and checks

PYTHON ?= python3
CORNER ?= typical

.PHONY: all tables channel lane phase-scan blocks test signoff clean

all: tables channel

tables:
	$(PYTHON) sizing/tables.py

channel:
	$(PYTHON) channel/rlgc.py

# whole transistor lane at one corner, with eye plots
lane: channel
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/lane.py --plots

# read eye at all eight phases, four runs at a time
phase-scan: channel
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/phase_scan.py

# review runs of single blocks, at one corner
blocks:
	$(PYTHON) benches/blocks/run_all.py --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff:
	for config in signoff/*.toml; do case $$config in *.limits.toml) ;; *) signoff run $$config || exit 1;; esac; done

clean:
	rm -rf build
