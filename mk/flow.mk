# STOCK OPENROAD FLOW ON THE CONTROL LOGIC

PYTHON ?= python3

.PHONY: flow test-flow

# ctrl routed for sky130hd in build/flow, then timed at the slow and fast corners
flow:
	$(PYTHON) flow/run.py

test-flow:
	$(PYTHON) -m pytest -q tests/test_flow.py
