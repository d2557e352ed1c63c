CONFIG := signoff/sram16x16.toml
CORNER ?= tt
PYTHON ?= python3

GENERATED := cells/sram_array.spice cells/sram_decoder.spice \
             cells/sram_periphery_wires.spice cells/sram16x16.spice benches/read.sp benches/pattern.sp benches/pattern_routed.sp \
             benches/power.sp benches/power_routed.sp benches/leak.sp benches/decode.sp benches/mode.sp \
             benches/leak_array.sp benches/control_delay.sp benches/sense_delay.sp benches/bitline.sp

.PHONY: all march read-checks test python-packages signoff generated check-generated sparse-compare crossings sa-share clean

all: seq

include rtl/seq.mk
include flow/flow.mk
include layout/layout.mk
include layout/rules.mk

# MAIN JOB
# The nine marches at tt, sf and fs; CI's locked rows take the marches at tt, ss and ff.
march: seq layout
	$(PYTHON) benches/run_march.py

# The solid-word read at ss, 0 C, 0.8 V and the SA kickback at tt, outside CI
read-checks: seq layout
	$(PYTHON) benches/run_read_checks.py

test: python-packages seq-tb seq-sim
	@$(PYTHON) -m pytest -q tests || { status=$$?; \
	    [ $$status -ne 5 ] || echo "pytest collected no tests" >&2; exit $$status; }

# PYTHON PACKAGES
# pip refuses an externally managed interpreter (Debian's own python3) outside a virtual
# environment. Such a PYTHON stops here and names a virtual environment, since overriding pip's
# guard would mix pip's packages into the system's; a venv made from it shares its stdlib's
# EXTERNALLY-MANAGED marker but takes packages, so the guard looks at the marker only where
# sys.prefix is the base prefix.
PYTHON_PACKAGES := numpy pytest klayout
PYTHON_IMPORTS := import numpy, pytest, klayout.db

python-packages:
	@if $(PYTHON) -c "$(PYTHON_IMPORTS)" 2>/dev/null; then \
	    echo "python packages: $(PYTHON_PACKAGES) already in $(PYTHON)"; \
	elif $(PYTHON) -c "import pathlib, sys, sysconfig; \
	        sys.exit(sys.prefix != sys.base_prefix or \
	            not pathlib.Path(sysconfig.get_path('stdlib'), 'EXTERNALLY-MANAGED').exists())"; then \
	    echo "$(PYTHON) is externally managed and lacks $(PYTHON_PACKAGES). Use a virtual environment:" >&2; \
	    echo "    python3 -m venv build/venv && . build/venv/bin/activate && make test" >&2; \
	    exit 1; \
	else \
	    echo "python packages: installing $(PYTHON_PACKAGES) into $(PYTHON)"; \
	    $(PYTHON) -m pip install -q $(PYTHON_PACKAGES) \
	        || { echo "pip could not install $(PYTHON_PACKAGES) into $(PYTHON)" >&2; exit 1; }; \
	    $(PYTHON) -c "$(PYTHON_IMPORTS)" \
	        || { echo "$(PYTHON_PACKAGES) installed, but $(PYTHON) cannot import them" >&2; exit 1; }; \
	fi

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

# The SA's offset with mismatch on one device group at a time, outside CI
sa-share: seq layout
	$(PYTHON) benches/sa_share.py

# Each block's shortest bench at the crossings of the ranges, outside CI
crossings: seq layout
	sh benches/run_crossings.sh

clean:
	rm -rf build
