#!/bin/sh
# Run ls_check.sp at every corner; prints one line per supply pair.
set -e
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$root/build/checks/ls
mkdir -p "$work"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/"
export PDK=ihp-sg13g2

for entry in tt:27 ss:0 ff:85 sf:0 fs:85; do
  corner=${entry%%:*}
  temp=${entry##*:}
  sed -e "s|CORNER|$corner|g" -e "s|TEMP|$temp|" -e "s|ROOT|$root|" \
    "$root/benches/checks/ls_check.sp" > "$work/ls_$corner.sp"
  (cd "$work" && ngspice -b "ls_$corner.sp" > "ls_$corner.log" 2>&1)
  grep "^$corner " "$work/ls_$corner.log"
done
