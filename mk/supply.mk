SUPPLY_DIR := build/work/supply

.PHONY: supply

# pushing, ripple runs and the divider's supply sensitivity at every corner, outside CI;
# the spur through the loop needs the model bench's parameter file of the same corner
supply: netlists layout $(VENV_READY)
	@set -e; for corner in tt slow fast; do \
	  $(WITH_VENV) SUPPLY_MODEL_PARAMETERS=$(MODEL_DIR)/$$corner/spec/model/$$corner/parameters.json \
	    signoff sim benches/supply.toml supply --corner $$corner --out $(SUPPLY_DIR)/$$corner; \
	done
