PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt
AT ?=
SIM := $(SIGNOFF) sim signoff/element.toml
RUNS := build/signoff/element.sim

.PHONY: all setup build test constellation constellation-reltol signoff clean
.PHONY: bench-constellation bench-band bench-s11 bench-p1db bench-power bench-slice_mismatch bench-bias_startup bench-bias_step

all: build

# SET-UP
setup: build/.setup

build/.setup: requirements.txt
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt
	mkdir -p build
	touch $@

build: setup rtl tables layout

# MAIN JOB
# The 64-state constellation at one corner and its plot.
constellation: setup rtl layout
	$(SIM) constellation --corner $(CORNER)
	$(PYTHON) tools/plot_constellation.py $(RUNS).constellation/spec/constellation/$(CORNER)/characterisation_points.csv \
	  doc/constellation_$(CORNER).png --title "constellation bench, $(CORNER), extracted core"

# BENCHES
# One bench at one corner, for example: make bench-band CORNER=ss_cold AT=flo=800meg
bench-%: setup rtl layout
	$(SIM) $* --corner $(CORNER) $(if $(AT),--at $(AT))

# TESTS
test: setup rtl
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
signoff: build
	$(SIGNOFF) run signoff/element.toml
	$(SIGNOFF) run signoff/vm_core.toml

clean:
	rm -rf build

# Reltol check: the constellation at tt with reltol 1e-4 and 1e-5 side by side (about an hour).
constellation-reltol: setup rtl layout
	$(PYTHON) bench/constellation_reltol.py --out build/reltol

include mk/logic.mk mk/frontend.mk mk/lo_gen.mk mk/vm.mk mk/rf.mk mk/crossings.mk mk/layout.mk mk/flow.mk mk/datasheet.mk
