KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: layout layout-plot

layout: build/gds/pfd_cp.gds

# The kit's pcell library writes and deletes a fixed file in the temporary folder when KLayout
# starts, so two runs that start together (faults built side by side) need folders of their own.
build/gds/pfd_cp.gds: layout/pfd_cp.py
	@mkdir -p build/gds
	scratch=$$(mktemp -d) && TMPDIR=$$scratch $(KLAYOUT) -rd gds=$@ -r layout/pfd_cp.py; \
	  status=$$?; rm -rf $$scratch; exit $$status
	@test -s $@

# the committed plot of the drawn cell
layout-plot: build/gds/pfd_cp.gds
	scratch=$$(mktemp -d) && TMPDIR=$$scratch $(KLAYOUT) -rd gds=$< -rd png=doc/plots/layout_pfd_cp.png -r layout/plot.py; \
	  status=$$?; rm -rf $$scratch; exit $$status
