# SLICE MISMATCH AND BAND RUNS

PYTHON ?= python3
SIGNOFF ?= signoff
VM_SIM := $(SIGNOFF) sim signoff/element.toml
VM_JOBS ?= 2
VM_CORNERS := tt,ss_cold,ff_hot

.PHONY: test-slice slice-states slice-mismatch band-edges band-corners

test-slice:
	$(PYTHON) -m pytest -q tests/test_slice.py

# Three samples at each of the four states, about 10 minutes on two cores.
slice-states: setup
	$(VM_SIM) slice_mismatch --corner tt --samples 3 -j $(VM_JOBS)

# The row's own 20 samples at each state, 80 runs of about 90 s each.
slice-mismatch: setup
	$(VM_SIM) slice_mismatch --corner tt -j $(VM_JOBS)

band-edges: setup rtl
	$(VM_SIM) band --corner tt --at flo=400meg,800meg -j $(VM_JOBS)

# Every sign-off corner at both band edges, 10 to 20 minutes a run.
band-corners: setup rtl
	$(VM_SIM) band --corner $(VM_CORNERS) --at flo=400meg,800meg -j $(VM_JOBS)
