# BIAS, INPUT STAGE AND GM STAGE

PYTHON ?= python3
SIGNOFF ?= signoff
FRONTEND_OUT := build/frontend
FRONTEND_CORNERS := tt ss_cold ff_hot

.PHONY: frontend frontend-op frontend-match frontend-bias

frontend: frontend-op frontend-match frontend-bias

# A failing table is kept in build/frontend and the recipe still fails.
frontend-op:
	mkdir -p $(FRONTEND_OUT)
	$(PYTHON) bench/frontend_op.py > $(FRONTEND_OUT)/op_table.md; status=$$?; cat $(FRONTEND_OUT)/op_table.md; exit $$status

frontend-match:
	mkdir -p $(FRONTEND_OUT)
	$(PYTHON) bench/frontend_match.py > $(FRONTEND_OUT)/match_table.md; status=$$?; cat $(FRONTEND_OUT)/match_table.md; exit $$status

frontend-bias:
	for corner in $(FRONTEND_CORNERS); do \
	  $(SIGNOFF) sim signoff/element.toml bias_startup --corner $$corner || exit 1; \
	  $(SIGNOFF) sim signoff/element.toml bias_step --corner $$corner || exit 1; \
	done
