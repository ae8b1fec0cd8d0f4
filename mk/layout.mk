# DRAWN CORE

PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: layout layout-check layout-extract layout-plot

layout: build/layout/vm_core.gds

build/layout/vm_core.gds: layout/vm_core.py
	$(PYTHON) layout/vm_core.py $@

# DRC and LVS of the drawn core, then its extracted netlist (build/extracted/vm_core.spice)
layout-check: layout
	$(SIGNOFF) run signoff/vm_core.toml --only drc,lvs

layout-extract: build/extracted/vm_core.spice

build/extracted/vm_core.spice: build/layout/vm_core.gds ip/vm_core.sp
	$(SIGNOFF) extract signoff/vm_core.toml vm_core

layout-plot: layout
	$(PYTHON) tools/plot_layout.py build/layout/vm_core.gds doc/vm_core_layout.png \
	  --title "vm_core, drawn by layout/vm_core.py"
