#!/bin/sh
# Run control_power.sp at the corners and supplies given as CORNER:TEMP:VDD:WIDTH_NS[:LOW]
# (default tt at 1.2 V, a 2 ns high pulse; LOW=1 for a low pulse). VDDL sets the logic rail,
# LS_CONTROL another shifter netlist and BUF_<CONTROL> another kit buffer, for a screening run.
set -e
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$root/build/checks/control_power
kit=$root/build/extracted
mkdir -p "$work"

# KIT BUFFERS FROM THEIR OWN LAYOUTS, AS THE MACRO'S BENCHES TAKE THEM
(cd "$root" && signoff extract signoff/sram16x16.toml sg13g2_buf_2 sg13g2_buf_4 sg13g2_buf_8 >/dev/null)
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/"
echo "set num_threads=1" >> "$work/.spiceinit"
export PDK=ihp-sg13g2

# COLUMNS
: > "$work/columns.spice"
for c in $(seq 0 15); do
  data=vload
  [ $((c % 2)) -eq 0 ] && data=0
  cat >> "$work/columns.spice" <<END
Xpre$c rpre_n wpre_n vload vload vload vload vload sram_precharge
Xwdrv$c $data wden wbl$c wblb$c vload 0 sram_wdrv
Cwbl$c wbl$c 0 20f
Cwblb$c wblb$c 0 20f
Xsa$c vload rbl_low sae dout$c vload 0 sram_sa
END
done

[ $# -gt 0 ] || set -- tt:27:1.2:2
tag=${TAG:-base}
for entry in "$@"; do
  IFS=: read corner temp vdd width low <<END
$entry
END
  low=${low:-0}
  name=${tag}_${corner}_${temp}_${vdd}_${width}_${low}
  sed -e "s|CORNER|$corner|g" -e "s|TEMP|$temp|" -e "s|ROOT|$root|g" -e "s|KIT|$kit|g" \
    -e "s|LS_CONTROL|${LS_CONTROL:-$root/cells/sram_ls_control.spice}|" \
    -e "s|@VDD@|$vdd|g" -e "s|@WIDTH@|${width}n|g" -e "s|@LOW@|$low|g" -e "s|@VDDL@|${VDDL:-1.2}|g" \
    -e "s|@BUF_RPRE_N@|${BUF_RPRE_N:-sg13g2_buf_4}|" -e "s|@BUF_WPRE_N@|${BUF_WPRE_N:-sg13g2_buf_4}|" \
    -e "s|@BUF_WDEN@|${BUF_WDEN:-sg13g2_buf_4}|" -e "s|@BUF_SAE@|${BUF_SAE:-sg13g2_buf_8}|" \
    -e "s|@BUF_WWL_EN@|${BUF_WWL_EN:-sg13g2_buf_4}|" -e "s|@BUF_RWL_EN@|${BUF_RWL_EN:-sg13g2_buf_4}|" \
    "$root/benches/checks/control_power.sp" > "$work/control_$name.sp"
  (cd "$work" && ngspice -b "control_$name.sp" > "control_$name.log" 2>&1)
  grep "^$corner " "$work/control_$name.log" | sed "s/^$corner /$tag $corner ${temp}C ${vdd}V ${width}ns /"
done
