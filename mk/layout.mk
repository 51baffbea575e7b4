# ============================================================================
# layout.mk  Drawn array GDS, its picture and its sign-off
# ============================================================================

LAYOUT_GDS    := build/gds/sram_array.gds
COLUMN_BLOCKS := write_driver sense_amp sr_latch
BLOCK_GDS     := $(foreach block,$(COLUMN_BLOCKS),build/gds/$(block).gds build/gds/$(block)_strip.gds) \
                 build/gds/row_decoder.gds
LAYOUT_PLOT   := doc/sram_array_layout.png
CORE_VIEW     := build/gds/core_view.gds
CORE_PLOT     := doc/core_layout.png
ARRAY_CONFIG  := signoff/rawhide_array.toml
KLAYOUT       ?= klayout
KIT_LAYERS    ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

.PHONY: layout layout-plot core-plot signoff-array

layout: $(LAYOUT_GDS) $(BLOCK_GDS) $(CORE_VIEW)

$(LAYOUT_GDS): layout/sram_array.py layout/layers.py
	$(PYTHON) layout/sram_array.py --out $@

# A column script writes its slice and its strip of 16 slices
build/gds/%_strip.gds: build/gds/%.gds ;
build/gds/%.gds: layout/%.py layout/layers.py layout/sram_array.py
	$(PYTHON) layout/$*.py --out-dir build/gds

$(CORE_VIEW): layout/core_view.py $(LAYOUT_GDS) $(BLOCK_GDS)
	$(PYTHON) layout/core_view.py --out $@

# The pictures are committed, so they are remade only on request
layout-plot: $(LAYOUT_GDS)
	$(KLAYOUT) -zz -r scripts/plot_layout.py -rd gds=$(LAYOUT_GDS) -rd png=$(LAYOUT_PLOT) -rd lyp=$(KIT_LAYERS)

core-plot: $(CORE_VIEW)
	$(KLAYOUT) -zz -r scripts/plot_layout.py -rd gds=$(CORE_VIEW) -rd png=$(CORE_PLOT) -rd lyp=$(KIT_LAYERS)

signoff-array: netlists layout
	$(SIGNOFF) run $(ARRAY_CONFIG)
