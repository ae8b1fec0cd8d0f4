# SLICE MISMATCH AND BAND RUNS

PYTHON ?= python3
SIGNOFF ?= signoff
VM_SIM := $(SIGNOFF) sim signoff/element.toml
CORE_SIM := $(SIGNOFF) sim signoff/vm_core.toml
VM_JOBS ?= 2
VM_CORNERS := tt,ss_cold,ff_hot

.PHONY: test-slice slice-states slice-mismatch band-edges band-corners band-hold constellation-order

test-slice:
	$(PYTHON) -m pytest -q tests/test_slice.py

# Three samples at each of the four states on the extracted core.
slice-states: setup layout
	$(CORE_SIM) slice_mismatch --corner tt --samples 3 -j $(VM_JOBS)

# The row's own 20 samples at each state, 80 runs on the extracted core.
slice-mismatch: setup layout
	$(CORE_SIM) slice_mismatch --corner tt -j $(VM_JOBS)

band-edges: setup rtl
	$(VM_SIM) band --corner tt --at flo=400meg,800meg -j $(VM_JOBS)

# Every sign-off corner at both band edges, 10 to 20 minutes a run.
band-corners: setup rtl
	$(VM_SIM) band --corner $(VM_CORNERS) --at flo=400meg,800meg -j $(VM_JOBS)

# The band run at ss_cold and 0.8 GHz with every state held four and twelve LO cycles side by side,
# each read from its last two, so that a pass of the amplitude steps is not the memory of the state before.
band-hold: setup rtl layout
	$(VM_SIM) band --corner ss_cold --at flo=800meg --at hold=4,12 -j $(VM_JOBS)

# vm_core as extracted from its layout, for the runs below and crossings-band; CORE= takes the schematic
CORE ?= build/extracted/vm_core.spice

# The 64 states at tt in list order and in reverse order, two constellation-length runs side by side.
constellation-order: setup rtl $(CORE)
	$(PYTHON) bench/constellation_order.py --out build/order $(if $(CORE),--core $(CORE))
