MODEL_DIR := build/work/model
MODEL_CORNER ?= tt
CORNER_FILES := model/corner_tt.json model/corner_slow.json model/corner_fast.json

.PHONY: model model-parameters model-plot spur-grid

# the model bench at one corner (MODEL_CORNER, tt unless given), its figures printed by signoff
model: all $(VENV_READY)
	$(WITH_VENV) signoff sim signoff/achillea.toml model --corner $(MODEL_CORNER) --out $(MODEL_DIR)/$(MODEL_CORNER)

# the committed parameters of each corner come from the model bench's own run at that corner
model-parameters: model
	$(PYTHON) scripts/take_parameters.py $(MODEL_DIR)/$(MODEL_CORNER)/spec/model/$(MODEL_CORNER)/parameters.json \
	  model/corner_$(MODEL_CORNER).json

model-plot: model/corner_tt.json $(VENV_READY)
	$(PYTHON) scripts/plot_noise.py model/corner_tt.json doc/plots/noise_tt.png \
	  --title "tt, 27 + 700/2^15: model fitted to block runs, extracted pfd_cp (estimate)"

# the largest fractional spur over the grid of words at the three corners, about 70 s of CPU
spur-grid: $(CORNER_FILES) $(VENV_READY)
	$(PYTHON) scripts/spur_grid.py $(CORNER_FILES) --table doc/spur_grid.csv --plot doc/plots/spur_grid.png \
	  --title "largest fractional spur: model fitted to block runs, extracted pfd_cp"
