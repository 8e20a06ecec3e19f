LOOP_DIR := build/signoff/achillea.sim.loop/spec/loop/tt

.PHONY: loop loop-full

# settling run and transistor check at tt, then the lock plot from the settling run
loop: all rtl
	signoff sim signoff/achillea.toml loop --corner tt
	$(PYTHON) scripts/plot_lock.py $(LOOP_DIR)/settle/settle.txt doc/plots/lock_tt.png \
	  --title "settling run, tt: phase-domain oscillator and divider, transistor pfd, pump, filter, bias"

# whole loop on transistors at tt, 2.7 us; takes hours
loop-full: all rtl
	LOOP_RUN=full signoff sim signoff/achillea.toml loop --corner tt
	$(PYTHON) scripts/plot_lock.py $(LOOP_DIR)/whole/whole.txt doc/plots/lock_tt.png \
	  --title "whole transistor run, tt"
