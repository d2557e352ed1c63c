# Sequencer build, timing and logic benches. Included by the top Makefile, or run
# on its own from the repository root as make -f rtl/seq.mk TARGET.

SEQ_SAVED_GOAL := $(.DEFAULT_GOAL)

SEQ_TOP   := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SEQ_BUILD := $(SEQ_TOP)/build/seq
SEQ_RTL   := $(SEQ_TOP)/rtl
SEQ_TB    := $(SEQ_TOP)/benches/tb

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

SEQ_KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
SEQ_KIT_MODELS  := $(SEQ_KIT_VERILOG)/sg13g2_udp.v $(SEQ_KIT_VERILOG)/sg13g2_stdcell.v
SEQ_IVERILOG    := iverilog -g2012 -s sram_seq_tb

# Sense-enable times in half counts, taken from the parameter defaults in the RTL, so
# the netlist, the testbench and the whole-macro decks follow a change there
SEQ_SAE_FAST ?= $(shell sed -n 's/.*parameter int SAE_FAST_HALVES *= *\([0-9]*\).*/\1/p' $(SEQ_RTL)/sram_seq.sv)
SEQ_SAE_SLOW ?= $(shell sed -n 's/.*parameter int SAE_SLOW_HALVES *= *\([0-9]*\).*/\1/p' $(SEQ_RTL)/sram_seq.sv)
SEQ_SAE_FLAGS := -DSAE_FAST=$(SEQ_SAE_FAST) -DSAE_SLOW=$(SEQ_SAE_SLOW)

.PHONY: seq seq-sta seq-tb seq-tb-rtl seq-tb-gate seq-sim seq-sweep seq-smoke seq-power seq-hold seq-clean

# SYNTHESIS AND SPICE
seq: $(SEQ_BUILD)/sram_seq.v $(SEQ_BUILD)/sram_seq.spice

$(SEQ_BUILD)/sram_seq.v: $(SEQ_RTL)/sram_seq.sv $(SEQ_RTL)/synth.tcl
	@mkdir -p $(SEQ_BUILD)
	cd $(SEQ_TOP) && TMPDIR=/tmp SEQ_BUILD=$(SEQ_BUILD) SEQ_SAE_FAST=$(SEQ_SAE_FAST) SEQ_SAE_SLOW=$(SEQ_SAE_SLOW) yosys -q -l $(SEQ_BUILD)/yosys.log -c $(SEQ_RTL)/synth.tcl
	@grep -A40 '=== sram_seq ===' $(SEQ_BUILD)/sram_seq.stat | grep -E 'cells|sg13g2_' || true

$(SEQ_BUILD)/sram_seq.spice: $(SEQ_BUILD)/sram_seq.v $(SEQ_RTL)/netlist_to_spice.py
	python3 $(SEQ_RTL)/netlist_to_spice.py $< $@

# STATIC TIMING
seq-sta: $(SEQ_BUILD)/sram_seq.v
	@for corner in slow fast; do \
	    SEQ_CORNER=$$corner SEQ_NETLIST=$< sta -no_init -exit $(SEQ_RTL)/sta.tcl \
	        > $(SEQ_BUILD)/sta_$$corner.log 2>&1 || { echo "sta failed at $$corner, see $(SEQ_BUILD)/sta_$$corner.log"; exit 1; }; \
	    grep -q '^setup_slack_ns = ' $(SEQ_BUILD)/sta_$$corner.log || { echo "sta printed no slack at $$corner"; exit 1; }; \
	    grep -E '^(corner|setup_slack_ns|hold_slack_ns|flop_to_flop|half_count)' $(SEQ_BUILD)/sta_$$corner.log; \
	done

# LOGIC BENCHES
seq-tb: seq-tb-rtl seq-tb-gate

seq-tb-rtl:
	@mkdir -p $(SEQ_BUILD)
	$(SEQ_IVERILOG) $(SEQ_SAE_FLAGS) -o $(SEQ_BUILD)/tb_rtl.vvp $(SEQ_TB)/sram_seq_tb.sv $(SEQ_RTL)/sram_seq.sv \
	    $(SEQ_KIT_MODELS) 2> $(SEQ_BUILD)/iverilog_rtl.log || { grep -v 'sorry: ifnone' $(SEQ_BUILD)/iverilog_rtl.log; exit 1; }
	vvp -n $(SEQ_BUILD)/tb_rtl.vvp | tee $(SEQ_BUILD)/tb_rtl.log | grep -E '^(FAIL|failures|unknown_outputs|accesses|sae_halves)'
	@grep -q '^failures = 0$$' $(SEQ_BUILD)/tb_rtl.log && grep -q '^unknown_outputs = 0$$' $(SEQ_BUILD)/tb_rtl.log

seq-tb-gate: $(SEQ_BUILD)/sram_seq.v
	$(SEQ_IVERILOG) $(SEQ_SAE_FLAGS) -DGATE_NETLIST -o $(SEQ_BUILD)/tb_gate.vvp $(SEQ_TB)/sram_seq_tb.sv $< \
	    $(SEQ_KIT_MODELS) 2> $(SEQ_BUILD)/iverilog_gate.log || { grep -v 'sorry: ifnone' $(SEQ_BUILD)/iverilog_gate.log; exit 1; }
	vvp -n $(SEQ_BUILD)/tb_gate.vvp | tee $(SEQ_BUILD)/tb_gate.log | grep -E '^(FAIL|failures|unknown_outputs|accesses|sae_halves)'
	@grep -q '^failures = 0$$' $(SEQ_BUILD)/tb_gate.log && grep -q '^unknown_outputs = 0$$' $(SEQ_BUILD)/tb_gate.log

# Random traffic and the reset test on the macro model, the signoff bench seq_sim
seq-sim:
	@mkdir -p $(SEQ_TOP)/build/seq_sim
	env -u SIGNOFF_DIR $(SEQ_TOP)/benches/seq_sim.sh | tee $(SEQ_TOP)/build/seq_sim/figures.log
	@grep -q '^failures = 0$$' $(SEQ_TOP)/build/seq_sim/figures.log && grep -q '^unknown_outputs = 0$$' $(SEQ_TOP)/build/seq_sim/figures.log

# Every sense time the parameters allow, each in its own build folder
SEQ_SWEEP := $(foreach fast,2 3,$(foreach slow,3 4 5 6,$(fast)_$(slow)))

seq-sweep:
	@for pair in $(SEQ_SWEEP); do \
	    fast=$${pair%_*}; slow=$${pair#*_}; echo "== SAE halves fast $$fast slow $$slow"; \
	    $(MAKE) --no-print-directory -f $(SEQ_RTL)/seq.mk seq-tb seq-sta SEQ_SAE_FAST=$$fast SEQ_SAE_SLOW=$$slow \
	        SEQ_BUILD=$(SEQ_BUILD)/sweep_$$pair || exit 1; \
	done

# TRANSISTOR-LEVEL DECKS
# Each deck runs beside a copy of the kit's .spiceinit and the netlist. A measure
# that ngspice cannot take fails the target.
SEQ_SPICE := $(SEQ_BUILD)/spice

seq-smoke seq-power seq-hold: seq-%: $(SEQ_BUILD)/sram_seq.spice
	@mkdir -p $(SEQ_SPICE)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $< $(SEQ_TB)/seq_$*.sp $(SEQ_SPICE)/
	cd $(SEQ_SPICE) && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b seq_$*.sp > seq_$*.log 2>&1 \
	    || { tail -20 $(SEQ_SPICE)/seq_$*.log; exit 1; }
	@grep -E '^[a-z_0-9]+ +=' $(SEQ_SPICE)/seq_$*.log
	@! grep -E '^Error|failed!' $(SEQ_SPICE)/seq_$*.log

seq-clean:
	rm -rf $(SEQ_BUILD)

.DEFAULT_GOAL := $(SEQ_SAVED_GOAL)
