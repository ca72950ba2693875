KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# always redrawn: it takes seconds, and a patched script must never meet an older GDS
layout:
	@mkdir -p build/gds
	CORE_GDS=build/gds/bosc_core.gds KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r layout/core.py

layout-picture: layout
	CORE_GDS=build/gds/bosc_core.gds CORE_PNG=doc/core_layout.png KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r layout/picture.py

core-parasitics: layout
	signoff extract signoff/bosc_core.toml bosc_core
	$(PYTHON) layout/coupling.py build/extracted/bosc_core.spice

# n-well junctions of the drawn core, which its extraction leaves out
.PHONY: core-wells
all: core-wells
core-wells: layout
	CORE_GDS=build/gds/bosc_core.gds CORE_WELLS=build/gds/bosc_core_wells.spice klayout -zz -r layout/wells.py
