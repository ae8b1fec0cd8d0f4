# LOGIC, SIZING TABLES AND CO-SIMULATION

PYTHON ?= python3
IVERILOG ?= iverilog
LOGIC_RTL := rtl/ctrl.sv
LOGIC_RUN := PYTHONPATH=$(CURDIR) $(PYTHON)

.PHONY: tables rtl test-rtl ctrl-cosim-check test-logic logic

tables:
	$(LOGIC_RUN) tools/tables.py --out build/tables

rtl: build/rtl/ctrl_cosim

build/rtl/ctrl_cosim: rtl/ctrl_cosim.sv $(LOGIC_RTL)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ rtl/ctrl_cosim.sv $(LOGIC_RTL)

test-rtl:
	$(LOGIC_RUN) -m pytest -q tests/test_ctrl.py -k "not cosim"

# The check deck runs through flock/spice.py, which inlines bench/ctrl_cosim.inc with $ROOT set to this checkout.
ctrl-cosim-check: rtl
	$(LOGIC_RUN) -m pytest -q tests/test_ctrl.py -k cosim

# The logic bench and its reset test by hand, with the tables and logs in build/logic
logic:
	$(LOGIC_RUN) bench/logic.py build/logic

test-logic: rtl
	$(LOGIC_RUN) -m pytest -q tests/test_ctrl.py tests/test_plan.py tests/test_measure.py
