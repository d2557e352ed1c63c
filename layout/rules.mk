RULE_SAVED_GOAL := $(.DEFAULT_GOAL)

RULE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
RULE_GDS  ?= $(RULE_ROOT)/build/layout/sram_array.gds
RULE_CELL ?= sram_array
RULE_BLOCKS ?= $(LAYOUT_BLOCKS)
PYTHON    ?= python3

.PHONY: rule-check

# LU.B AND WIDE-LINE SPACING ON EVERY DRAWN LAYOUT
rule-check:
	$(PYTHON) $(RULE_ROOT)/layout/rule_check.py $(RULE_GDS) --top $(RULE_CELL)
	for block in $(RULE_BLOCKS); do \
	    $(PYTHON) $(RULE_ROOT)/layout/rule_check.py $(RULE_ROOT)/build/layout/$$block.gds --top $$block || exit 1; \
	done

.DEFAULT_GOAL := $(RULE_SAVED_GOAL)
