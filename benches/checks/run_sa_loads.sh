#!/bin/sh
# Run sa_loads.sp at the corners and supplies given as CORNER:TEMP:VDD (default tt, ss and ff).
set -e
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$root/build/checks/sa_loads
mkdir -p "$work"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/"
export PDK=ihp-sg13g2

[ $# -gt 0 ] || set -- tt:27:1.2 ss:0:0.9 ff:85:1.32
for entry in "$@"; do
  IFS=: read corner temp vdd <<END
$entry
END
  name=${corner}_${temp}_${vdd}
  sed -e "s|CORNER|$corner|g" -e "s|TEMP|$temp|" -e "s|ROOT|$root|g" -e "s|@VDD@|$vdd|g" \
    "$root/benches/checks/sa_loads.sp" > "$work/loads_$name.sp"
  (cd "$work" && ngspice -b "loads_$name.sp" > "loads_$name.log" 2>&1)
  grep "^$corner " "$work/loads_$name.log" | sed "s/^$corner /$corner ${temp}C ${vdd}V /"
done
