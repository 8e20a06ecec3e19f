LOOP_DIR := build/signoff/achillea.sim.loop/spec/loop/tt
LOOP_FULL := build/loop_full

LOCK_PLOT := build/plots/lock_tt.png
LOCK_TITLE := "settling run at tt, extracted pfd_cp, phase-domain VCO and divider"

.PHONY: loop loop-full lock-plot

# settling run and transistor check at tt, then the lock plot from the settling run
loop: all rtl $(VENV_READY)
	$(WITH_VENV) signoff sim signoff/achillea.toml loop --corner tt
	@mkdir -p $(dir $(LOCK_PLOT))
	$(PYTHON) scripts/plot_lock.py $(LOOP_DIR)/settle/settle.txt $(LOCK_PLOT) --title $(LOCK_TITLE)
	@echo "lock plot: $(LOCK_PLOT)"

# the committed plot, from the record of the last make loop
lock-plot: $(VENV_READY)
	@test -s $(LOOP_DIR)/settle/settle.txt || { echo "no settling record in $(LOOP_DIR), run make loop first"; exit 1; }
	$(PYTHON) scripts/plot_lock.py $(LOOP_DIR)/settle/settle.txt doc/plots/lock_tt.png --title $(LOCK_TITLE)

# Whole loop on transistors at tt, 2.7 us, for hours. signoff's time limit would stop it,
# so signoff only writes the header and cells (the bench then exits 1 by design).
loop-full: all rtl $(VENV_READY)
	-LOOP_RUN=prepare $(WITH_VENV) signoff sim signoff/achillea.toml loop --corner tt --out build/signoff/loop_full_prepare
	test -s $(LOOP_FULL)/header.spice -a -s $(LOOP_FULL)/cells.spice
	SIGNOFF_DIR=$(LOOP_FULL) SIGNOFF_HEADER=$(LOOP_FULL)/header.spice SIGNOFF_NETLIST=$(LOOP_FULL)/cells.spice \
	  SIGNOFF_CORNER=tt SIGNOFF_VDD=1.2 LOOP_RUN=full LOOP_WORKERS=1 \
	  $(PYTHON) benches/loop.py > $(LOOP_FULL)/result.txt; status=$$?; cat $(LOOP_FULL)/result.txt; exit $$status
	$(PYTHON) scripts/plot_lock.py $(LOOP_FULL)/whole/whole.txt doc/plots/lock_whole_tt.png --title "whole transistor run at tt, extracted pfd_cp"
