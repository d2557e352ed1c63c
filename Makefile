CONFIG := signoff/sram16x16.toml
CORNER ?= tt
PYTHON ?= python3

GENERATED := cells/sram_array.spice cells/sram_decoder.spice \
             cells/sram_periphery_wires.spice cells/sram16x16.spice benches/read.sp benches/pattern.sp benches/pattern_routed.sp \
             benches/power.sp benches/leak.sp benches/decode.sp benches/mode.sp \
             benches/leak_array.sp benches/control_delay.sp benches/sense_delay.sp benches/bitline.sp

.PHONY: all march test signoff generated check-generated sparse-compare crossings clean

all: seq

include rtl/seq.mk
include flow/flow.mk
include layout/layout.mk
include layout/rules.mk

# MAIN JOB
march: seq layout
	signoff sim $(CONFIG) pattern --corner $(CORNER)

test: seq-tb seq-sim
	$(PYTHON) -m pytest -q tests

signoff: seq layout
	signoff run $(CONFIG)

# GENERATED NETLISTS AND DECKS
generated:
	$(PYTHON) cells/gen_array.py
	$(PYTHON) cells/gen_decoder.py
	$(PYTHON) cells/gen_wires.py
	$(PYTHON) cells/gen_top.py
	$(PYTHON) benches/gen_decks.py
	$(PYTHON) benches/gen_leak_array.py
	$(PYTHON) benches/gen_delay_decks.py

# The committed outputs must equal what their generators write now.
check-generated:
	rm -rf build/generated && mkdir -p build/generated/cells build/generated/benches
	$(PYTHON) cells/gen_array.py build/generated/cells/sram_array.spice
	$(PYTHON) cells/gen_decoder.py build/generated/cells/sram_decoder.spice
	$(PYTHON) cells/gen_wires.py build/generated/cells/sram_periphery_wires.spice
	$(PYTHON) cells/gen_top.py build/generated/cells/sram16x16.spice
	$(PYTHON) benches/gen_decks.py build/generated/benches
	$(PYTHON) benches/gen_leak_array.py build/generated/benches/leak_array.sp
	$(PYTHON) benches/gen_delay_decks.py build/generated/benches
	for file in $(GENERATED); do cmp $$file build/generated/$$file || exit 1; done

# One pattern run at tt with the Sparse solver in a copy of the tree, for comparison with KLU
sparse-compare: seq layout
	rm -rf build/sparse && mkdir -p build/sparse
	git ls-files | tar -cf - -T - | tar -xf - -C build/sparse
	mkdir -p build/sparse/build && cp -r build/seq build/layout build/sparse/build/
	sed -i 's/^\.option klu /.option sparse /' build/sparse/benches/pattern.sp
	cd build/sparse && /usr/bin/time -f "sparse pattern tt: %e s" signoff sim $(CONFIG) pattern --corner tt --samples 0
	/usr/bin/time -f "klu pattern tt: %e s" signoff sim $(CONFIG) pattern --corner tt --samples 0

# Each block's shortest bench at the crossings of the ranges, outside CI
crossings: seq layout
	sh benches/run_crossings.sh

clean:
	rm -rf build
