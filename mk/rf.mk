# WHOLE-ELEMENT RF BENCHES

PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt
RF_OUT ?= build/rf

.PHONY: s11 p1db power rf-stress test-rf

# Every deck runs ctrl through d_cosim, so the compiled RTL must exist.
s11 p1db power: build/rtl/ctrl_cosim build/layout/vm_core.gds
	$(SIGNOFF) sim signoff/element.toml $@ --corner $(CORNER)

# Low supply with hot silicon is allowed but no sign-off corner pairs them. Eight runs take about 40 CPU minutes.
rf-stress: build/rtl/ctrl_cosim
	$(PYTHON) bench/rf_stress.py --out $(RF_OUT)

test-rf:
	$(PYTHON) -m pytest -q tests/test_rf.py
