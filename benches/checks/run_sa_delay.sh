#!/bin/sh
# Run sa_delay.sp at the corners and supplies given as CORNER:TEMP:VDD:VDDL (default tt at 1.2 V).
set -e
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$root/build/checks/sa
mkdir -p "$work"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/"
export PDK=ihp-sg13g2

[ $# -gt 0 ] || set -- tt:27:1.2:1.2
for entry in "$@"; do
  IFS=: read corner temp vdd vddl <<END
$entry
END
  name=${corner}_${temp}_${vdd}
  sed -e "s|CORNER|$corner|g" -e "s|TEMP|$temp|" -e "s|ROOT|$root|g" -e "s|@VDDL@|$vddl|g" -e "s|@VDD@|$vdd|g" \
    "$root/benches/checks/sa_delay.sp" > "$work/sa_$name.sp"
  (cd "$work" && ngspice -b "sa_$name.sp" > "sa_$name.log" 2>&1)
  grep "^$corner " "$work/sa_$name.log" | sed "s/^$corner /$corner ${temp}C /"
done
