#!/bin/bash
set -u -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/seq_sim}
kit=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
sources="$root/benches/tb/seq_sim_tb.sv $root/rtl/model/sram16x16_model.sv $root/rtl/sram_seq.sv
         $kit/sg13g2_udp.v $kit/sg13g2_stdcell.v"

fail() {
    echo "seq_sim: $*" >&2
    exit 1
}

# TOOLS AND SOURCES
for tool in iverilog vvp timeout; do
    command -v $tool > /dev/null || fail "$tool not found"
done
for file in $sources; do
    [ -f "$file" ] || fail "missing $file"
done
mkdir -p "$work" && cd "$work" || fail "cannot work in $work"

# COMPILE
# The kit's models make Icarus print 'sorry: ifnone' lines, which are harmless.
if ! iverilog -g2012 -s seq_sim_tb -o seq_sim.vvp $sources 2> iverilog.log; then
    grep -v 'sorry: ifnone' iverilog.log >&2
    fail "iverilog failed, see $work/iverilog.log"
fi

# RUN
start=$(date +%s)
timeout 600 vvp -n seq_sim.vvp > seq_sim.log 2>&1
status=$?
[ $status -eq 0 ] || fail "vvp exited with $status, see $work/seq_sim.log"
grep -q '^seq_sim_tb finished$' seq_sim.log || fail "the testbench did not finish, see $work/seq_sim.log"
echo "seq_sim: $(( $(date +%s) - start )) s of simulation" >&2

# Failed checks and model misuse go to stderr, so that no model line is taken for a
# simulator error, and the figures alone to stdout.
grep -E '^(FAIL|UNKNOWN) ' seq_sim.log | head -20 >&2
grep -E '^ERROR ' seq_sim.log | head -5 | sed 's/^ERROR /model misuse at /' >&2

# FIGURES
for name in accesses reads writes slow_accesses held_requests misuse failures bits_checked unknown_outputs; do
    line=$(grep -E "^$name = [0-9]+$" seq_sim.log)
    [ "$(printf '%s\n' "$line" | grep -c .)" -eq 1 ] || fail "no single figure $name in $work/seq_sim.log"
    echo "$line"
done
