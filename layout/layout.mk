LAYOUT_SAVED_GOAL := $(.DEFAULT_GOAL)

LAYOUT_DIR := build/layout
LAYOUT_MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_LYP := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

.PHONY: layout layout-png

# DRAWN ARRAY
# Magic exits 0 after a Tcl error, so its log is searched and both outputs are required.
layout:
	rm -rf $(LAYOUT_DIR) && mkdir -p $(LAYOUT_DIR)
	magic -dnull -noconsole -rcfile $(LAYOUT_MAGICRC) layout/sram_array.tcl </dev/null >$(LAYOUT_DIR)/magic.log 2>&1
	! grep -n "Error\|error\|couldn't\|invalid" $(LAYOUT_DIR)/magic.log
	test -s $(LAYOUT_DIR)/sram_array.mag && test -s $(LAYOUT_DIR)/sram_array.gds

# FIGURE
layout-png: layout
	klayout -zz -r layout/layout_png.py -rd gds=$(LAYOUT_DIR)/sram_array.gds -rd lyp=$(LAYOUT_LYP) \
	    -rd png=doc/sram_array_layout.png

.DEFAULT_GOAL := $(LAYOUT_SAVED_GOAL)
