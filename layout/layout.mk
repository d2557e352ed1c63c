LAYOUT_SAVED_GOAL := $(.DEFAULT_GOAL)

LAYOUT_DIR := build/layout
LAYOUT_MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_LYP := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

.PHONY: layout layout-png stack-drc

# DRAWN ARRAY AND BLOCKS
# Magic exits 0 after a Tcl error, so each log is searched and both outputs are required. The
# array's script empties the folder, so it runs first.
LAYOUT_BLOCKS := sram_ls sram_precharge sram_wdrv sram_decoder sram_sa

layout:
	rm -rf $(LAYOUT_DIR) && mkdir -p $(LAYOUT_DIR)
	magic -dnull -noconsole -rcfile $(LAYOUT_MAGICRC) layout/sram_array.tcl </dev/null >$(LAYOUT_DIR)/magic.log 2>&1
	! grep -n "Error\|error\|couldn't\|invalid" $(LAYOUT_DIR)/magic.log
	test -s $(LAYOUT_DIR)/sram_array.mag && test -s $(LAYOUT_DIR)/sram_array.gds
	for block in $(LAYOUT_BLOCKS); do \
	    magic -dnull -noconsole -rcfile $(LAYOUT_MAGICRC) layout/$$block.tcl </dev/null >$(LAYOUT_DIR)/$$block.log 2>&1; \
	    ! grep -n "Error\|error\|couldn't\|invalid" $(LAYOUT_DIR)/$$block.log || exit 1; \
	    test -s $(LAYOUT_DIR)/$$block.mag && test -s $(LAYOUT_DIR)/$$block.gds || exit 1; \
	done

# FLOORPLAN
# The drawn blocks placed around the array as the floorplan stands, and the kit's DRC deck on
# their joins, which no block's own check sees. The deck's log must report zero errors. It runs
# on one thread (--density_thr sets the deck's thread count): with eight, KLayout crashed in a
# worker thread of a deep-mode boolean in one CI run, and one thread takes as long here (48 s).
LAYOUT_DRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py

stack-drc:
	klayout -zz -r layout/stack.py -rd folder=$(LAYOUT_DIR) -rd out=$(LAYOUT_DIR)/sram_stack.gds
	rm -rf $(LAYOUT_DIR)/stack_drc
	python3 $(LAYOUT_DRC) --path=$(LAYOUT_DIR)/sram_stack.gds --topcell=sram_stack --no_density \
	    --density_thr=1 --run_dir=$(LAYOUT_DIR)/stack_drc > $(LAYOUT_DIR)/stack_drc.log 2>&1 || true
	grep -q "Number of DRC errors for maximum rule set: 0$$" $(LAYOUT_DIR)/stack_drc.log \
	    || { grep -E "Violated|errors for maximum|Error" $(LAYOUT_DIR)/stack_drc.log; exit 1; }
	@echo "stack-drc: no violation on the joins of the drawn blocks"

# FIGURES
layout-png: layout
	klayout -zz -r layout/layout_png.py -rd gds=$(LAYOUT_DIR)/sram_array.gds -rd lyp=$(LAYOUT_LYP) \
	    -rd png=doc/sram_array_layout.png
	klayout -zz -r layout/layout_png.py -rd gds=$(LAYOUT_DIR)/sram_sa.gds -rd lyp=$(LAYOUT_LYP) \
	    -rd png=doc/sram_sa_layout.png -rd box=-0.2,36,3.9,52.9 -rd size=360,1480
	klayout -zz -r layout/stack.py -rd folder=$(LAYOUT_DIR) -rd out=$(LAYOUT_DIR)/sram_stack.gds
	klayout -zz -r layout/layout_png.py -rd gds=$(LAYOUT_DIR)/sram_stack.gds -rd lyp=$(LAYOUT_LYP) \
	    -rd png=doc/floorplan_layout.png -rd box=-21.5,-14,16,140 -rd size=400,1640

.DEFAULT_GOAL := $(LAYOUT_SAVED_GOAL)
