FLOW_BUILD   := $(SEQ_TOP)/build/flow
FLOW_RESULTS := $(FLOW_BUILD)/results/ihp-sg13g2/sram_seq/base
FLOW_SOURCES := $(wildcard $(SEQ_TOP)/flow/*.mk $(SEQ_TOP)/flow/*.tcl $(SEQ_TOP)/flow/*.sdc $(SEQ_TOP)/flow/*.sh)

.PHONY: seq-routed seq-tb-routed

seq-routed: $(FLOW_BUILD)/sram_seq_routed.spice

# SIGNOFF_DIR would move the flow's folders, so it is cleared for this build
$(FLOW_BUILD)/sram_seq_routed.spice: $(SEQ_BUILD)/sram_seq.v $(FLOW_SOURCES) $(SEQ_RTL)/netlist_to_spice.py
	@mkdir -p $(FLOW_BUILD)
	env -u SIGNOFF_DIR sh $(SEQ_TOP)/flow/run.sh > $(FLOW_BUILD)/run.log 2>&1 || { cat $(FLOW_BUILD)/run.log; exit 1; }
	@cat $(FLOW_BUILD)/run.log
	python3 $(SEQ_RTL)/netlist_to_spice.py --spef $(FLOW_RESULTS)/6_final.spef $(FLOW_RESULTS)/6_final.v $@

# The gate-level testbench on the routed netlist, with the kit's zero-delay models
seq-tb-routed: $(FLOW_BUILD)/sram_seq_routed.spice
	$(SEQ_IVERILOG) $(SEQ_SAE_FLAGS) -DGATE_NETLIST -o $(FLOW_BUILD)/tb_routed.vvp $(SEQ_TB)/sram_seq_tb.sv \
	    $(FLOW_RESULTS)/6_final.v $(SEQ_KIT_MODELS) 2> $(FLOW_BUILD)/iverilog_routed.log \
	    || { grep -v 'sorry: ifnone' $(FLOW_BUILD)/iverilog_routed.log; exit 1; }
	vvp -n $(FLOW_BUILD)/tb_routed.vvp | tee $(FLOW_BUILD)/tb_routed.log | grep -E '^(FAIL|failures|unknown_outputs|accesses|sae_halves)'
	@grep -q '^failures = 0$$' $(FLOW_BUILD)/tb_routed.log && grep -q '^unknown_outputs = 0$$' $(FLOW_BUILD)/tb_routed.log
