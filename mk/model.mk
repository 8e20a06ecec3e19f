MODEL_DIR := build/work/model

.PHONY: model model-parameters model-plot

# the model bench at tt, its figures printed by signoff
model: all $(VENV_READY)
	$(WITH_VENV) signoff sim signoff/achillea.toml model --corner tt --out $(MODEL_DIR)/tt

# the committed tt parameters come from the model bench's own run
model-parameters: model
	cp $(MODEL_DIR)/tt/spec/model/tt/parameters.json model/corner_tt.json

model-plot: model/corner_tt.json $(VENV_READY)
	$(PYTHON) scripts/plot_noise.py model/corner_tt.json doc/plots/noise_tt.png \
	  --title "tt, 27 + 700/2^15: model fitted to block runs, extracted pfd_cp (estimate)"
