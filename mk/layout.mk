KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: layout layout-plot

layout: build/gds/pfd_cp.gds

build/gds/pfd_cp.gds: layout/pfd_cp.py
	@mkdir -p build/gds
	$(KLAYOUT) -rd gds=$@ -r layout/pfd_cp.py
	@test -s $@

# the committed plot of the drawn cell
layout-plot: build/gds/pfd_cp.gds
	$(KLAYOUT) -rd gds=$< -rd png=doc/plots/layout_pfd_cp.png -r layout/plot.py
