RULE_SAVED_GOAL := $(.DEFAULT_GOAL)

RULE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
RULE_GDS  ?= $(RULE_ROOT)/build/layout/sram_array.gds
RULE_CELL ?= sram_array
PYTHON    ?= python3

.PHONY: rule-check

# LU.B AND WIDE-LINE SPACING ON THE DRAWN ARRAY
rule-check:
	$(PYTHON) $(RULE_ROOT)/layout/rule_check.py $(RULE_GDS) --top $(RULE_CELL)

.DEFAULT_GOAL := $(RULE_SAVED_GOAL)
