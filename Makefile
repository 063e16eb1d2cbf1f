# nervelane build and checks

PYTHON ?= python3
CORNER ?= typical
CROSSED = slow_cold fast_hot slow_lowrc fast_highrc

.PHONY: all tables channel layout layout-png lane model dll zq logic trace zq-offset zq-drift dll-offset dll-code0 phase-scan blocks crossed test signoff clean

all: tables channel layout

tables:
	$(PYTHON) sizing/tables.py

channel:
	$(PYTHON) channel/rlgc.py

# whole transistor lane at one corner, trained on the model, with eye plots
lane: channel
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/lane.py --plots

# block simulations and the statistical model at one corner
model: channel
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/lane.py --model

# DLL lock on the transistor detectors at one corner
dll: channel
	signoff sim signoff/lane.toml dll --corner $(CORNER)

# DLL with each detector's offset forced to plus and minus 25 mV, outside CI
dll-offset:
	for offset in 25 -25; do $(PYTHON) benches/dll.py --corner $(CORNER) --offset-mv $$offset --runs 20 --dir build/runs/dll_offset_$$offset || exit 1; done

# DLL deciding first at bias code 0, as from reset, outside CI
dll-code0:
	$(PYTHON) benches/dll.py --corner $(CORNER) --start-code 0 --dir build/runs/dll_code0

# ZQ search on the transistor replica at one corner
zq:
	signoff sim signoff/lane.toml zq --corner $(CORNER)

# ZQ with the comparator offset forced to plus and minus 25 mV, outside CI
zq-offset:
	for offset in 25 -25; do $(PYTHON) benches/zq.py --corner $(CORNER) --offset-mv $$offset --dir build/runs/zq_offset_$$offset || exit 1; done

# ZQ calibrated at ss and -40 C, the pad measured at the slow corner, outside CI
zq-drift:
	$(PYTHON) benches/zq.py --calibrate-at slow_cold --measure-at slow --dir build/runs/zq_drift

# logic bench and reset test
logic:
	$(PYTHON) tb/logic_bench.py

# one read-training sweep on the model's plant of a corner, after make model
trace:
	$(PYTHON) tb/training_trace.py build/runs/model/$(CORNER)/model/plant_$(CORNER).json --output doc/training_trace_$(CORNER).png

# read eye at all eight phases, four runs at a time
phase-scan: channel
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/phase_scan.py

# review runs of single blocks, at one corner
blocks:
	$(PYTHON) benches/blocks/run_all.py --corner $(CORNER)

# every block deck at the crossed corners, outside CI
crossed:
	mkdir -p build
	for corner in $(CROSSED); do $(PYTHON) benches/blocks/run_all.py --corner $$corner >build/crossed_$$corner.log 2>&1; status=$$?; cat build/crossed_$$corner.log; [ $$status -eq 0 ] || exit 1; done

# the DLL's layout cells into build/layout
layout:
	$(PYTHON) layout/dll.py

# picture of the three cells for the datasheet
layout-png:
	$(PYTHON) layout/dll.py --png doc/dll_layout.png

test:
	$(PYTHON) -m pytest -q tests

signoff:
	for config in signoff/*.toml; do case $$config in *.limits.toml) ;; *) signoff run $$config || exit 1;; esac; done

clean:
	rm -rf build
