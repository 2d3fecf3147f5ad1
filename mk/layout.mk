# ladder_core layout and its picture

KLAYOUT ?= klayout
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

.PHONY: layout layout-plot coupling

# The sign-off of ladder_core reads the GDS, so every build draws it
all: layout

# Drawn from cells/ladder_core.spice and cells/gm_kj.spice as they stand
layout: build/gds/ladder_core.gds

build/gds/ladder_core.gds: layout/ladder_core.py cells/ladder_core.spice cells/gm_kj.spice
	@mkdir -p $(@D)
	$(LAYOUT_PYTHON) layout/ladder_core.py $@

# doc/ladder_core.png is written by layout/plot_layout.py (KLayout's LayoutView)
layout-plot: build/gds/ladder_core.gds layout/plot_layout.py
	$(KLAYOUT) -zz -r layout/plot_layout.py -rd gds=build/gds/ladder_core.gds -rd png=doc/ladder_core.png

# P and N capacitance of each node of the extracted core
coupling: build/gds/ladder_core.gds
	signoff extract signoff/ladder_core.toml ladder_core
	$(PYTHON) tools/coupling.py build/extracted/ladder_core.spice
