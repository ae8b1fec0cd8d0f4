# CROSSED CORNERS, OUTPUT OFFSET AND THE 180-DEGREE CONSTELLATION

PYTHON ?= python3
CROSS_OUT ?= build/crossings
OFFSET_OUT ?= build/offset
OFFSET_CORNERS := tt ss_cold ff_hot

.PHONY: crossings crossings-band offset offset-tt constellation-180 test-crossings

# Each block's shortest bench at the twelve crossing corners, about 70 CPU minutes. The table is kept in
# build/crossings/crossings.md and the recipe fails on any failed row.
crossings: build/rtl/ctrl_cosim
	$(PYTHON) bench/crossings.py --out $(CROSS_OUT)

# The band run at 0.8 GHz alone, with vm_core as extracted from its layout (CORE, set in mk/vm.mk;
# CORE= takes the schematic), 12 to 38 CPU minutes a crossing, JOBS at a time.
JOBS ?= 2
crossings-band: build/rtl/ctrl_cosim $(CORE)
	$(PYTHON) bench/crossings.py --out $(CROSS_OUT) --bench band --jobs $(JOBS) $(if $(CORE),--core $(CORE))

# Offset table with the RF source at zero, about 20 minutes a corner.
offset: build/rtl/ctrl_cosim
	$(PYTHON) bench/offset.py run $(addprefix --corner ,$(OFFSET_CORNERS)) --out $(OFFSET_OUT)

offset-tt: build/rtl/ctrl_cosim
	$(PYTHON) bench/offset.py run --corner tt --out $(OFFSET_OUT)

# The constellation at tt with the RF source negated, which advances its phase by 180 degrees, about 20 minutes.
constellation-180: build/rtl/ctrl_cosim
	$(PYTHON) bench/offset.py phase180 --out $(OFFSET_OUT)

test-crossings:
	$(PYTHON) -m pytest -q tests/test_offset.py tests/test_crossings.py
