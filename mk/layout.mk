# ----------------------------------------------------------------------------
# layout.mk    GDS of the drawn cell and array, and their pictures
# ----------------------------------------------------------------------------

LAYOUT_DIR := build/gds
LAYOUT_GDS := $(LAYOUT_DIR)/sirten_bitcell.gds $(LAYOUT_DIR)/sirten_array.gds

.PHONY: layout layout-plots

layout: $(LAYOUT_GDS)

$(LAYOUT_DIR)/sirten_bitcell.gds: layout/sirten_bitcell.py
	$(PYTHON) layout/sirten_bitcell.py $@

$(LAYOUT_DIR)/sirten_array.gds: layout/sirten_array.py layout/sirten_bitcell.py
	$(PYTHON) layout/sirten_array.py $@

layout-plots: $(LAYOUT_GDS)
	$(PYTHON) layout/plot.py $(LAYOUT_DIR) doc
