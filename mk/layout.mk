# ============================================================================
# layout.mk  Drawn array GDS, its picture and its sign-off
# ============================================================================

LAYOUT_GDS    := build/gds/sram_array.gds
LAYOUT_PLOT   := doc/sram_array_layout.png
ARRAY_CONFIG  := signoff/rawhide_array.toml
KLAYOUT       ?= klayout
KIT_LAYERS    ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

.PHONY: layout layout-plot signoff-array

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/sram_array.py
	$(PYTHON) layout/sram_array.py --out $@

# The picture is committed, so it is remade only on request
layout-plot: $(LAYOUT_GDS)
	$(KLAYOUT) -zz -r scripts/plot_layout.py -rd gds=$(LAYOUT_GDS) -rd png=$(LAYOUT_PLOT) -rd lyp=$(KIT_LAYERS)

signoff-array: netlists layout
	$(SIGNOFF) run $(ARRAY_CONFIG)
