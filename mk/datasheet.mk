# MODEL RUNS AND DATASHEET CURVES

PYTHON ?= python3
SIGNOFF ?= signoff
MODEL_RUNS ?= build/signoff/model_corners
SIGNOFF_RUNS ?= build/signoff/element/spec
RUN_NAME ?= sign-off run of this checkout

.PHONY: model-corners datasheet-plots power-by-block noise-estimate

# The model bench at the three corners side by side, outside the sign-off folder
model-corners: setup rtl layout
	$(SIGNOFF) sim signoff/element.toml model --corner tt,ss_cold,ff_hot -j 3 --out $(MODEL_RUNS)

# Curves of the datasheet from the runs of a whole sign-off (SIGNOFF_RUNS) and of model-corners
datasheet-plots:
	$(PYTHON) tools/plot_curves.py steps doc/amplitude_steps.png \
	  $(foreach corner,tt ss_cold ff_hot,$(corner)=$(SIGNOFF_RUNS)/constellation/$(corner)/characterisation_points.csv) \
	  --title "amplitude steps: constellation bench, extracted core, $(RUN_NAME)"
	$(PYTHON) tools/plot_curves.py s11 doc/s11.png \
	  $(foreach corner,tt ss_cold ff_hot,$(corner)=$(SIGNOFF_RUNS)/s11/$(corner)/post.log) \
	  --title "S11: s11 bench, extracted core, $(RUN_NAME)"
	$(PYTHON) tools/plot_curves.py compression doc/compression.png \
	  $(foreach corner,tt ss_cold ff_hot,$(corner)=$(SIGNOFF_RUNS)/p1db/$(corner)/p1db_steps.csv) \
	  --title "gain compression at 0.6 GHz: p1db bench, extracted core, $(RUN_NAME)"
	$(PYTHON) tools/plot_curves.py beam doc/beam_pattern.png \
	  $(foreach corner,tt ss_cold ff_hot,$(corner)=$(MODEL_RUNS)/spec/model/$(corner)/beam_pattern.csv) \
	  --title "code table on the fitted model: model bench, extracted core, $(RUN_NAME)"

power-by-block: rtl layout
	$(PYTHON) tools/power_by_block.py

noise-estimate:
	$(PYTHON) tools/noise_estimate.py
