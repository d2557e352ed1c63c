* wdrv_write: sram_wdrv pulls a precharged write line low, D = 1 and then D = 0

* WRITE WINDOWS
* Each write has the precharge off 1 ns before WDEN rises and holds WDEN for 3 ns. D changes
* while the precharge is on, so only the WDEN edge starts each fall.
.param edge=50p
.param t_pre_off1=1.5n t_wden_on1=2.5n t_wden_off1=5.5n
.param t_pre_on2=6n t_data2=6.5n t_pre_off2=8n t_wden_on2=9n t_wden_off2=12n
.param tstop=13n
.csparam tstop={tstop} supply={vdd} end1={t_wden_off1} end2={t_wden_off2}

* Each write line carries 40 fF, the extracted array's line with its 16 cells.
.param cline=40f

* WDEN wire, the control-net estimate of sram_periphery_wires
.param cwden=9f

.option method=gear reltol=1e-3

* SUPPLY
VDD vdd 0 {vdd}

* STIMULI THROUGH KIT BUFFERS ON VDD, AS IN THE TOP NETLIST
VWDEN s_wden 0 pwl(0 0 {t_wden_on1} 0 {t_wden_on1 + edge} {vdd} {t_wden_off1} {vdd} {t_wden_off1 + edge} 0
+ {t_wden_on2} 0 {t_wden_on2 + edge} {vdd} {t_wden_off2} {vdd} {t_wden_off2 + edge} 0)
VWPRE s_wpre_n 0 pwl(0 0 {t_pre_off1} 0 {t_pre_off1 + edge} {vdd} {t_pre_on2} {vdd} {t_pre_on2 + edge} 0
+ {t_pre_off2} 0 {t_pre_off2 + edge} {vdd})
VD s_d 0 pwl(0 {vdd} {t_data2} {vdd} {t_data2 + edge} 0)
Xb_wden wden s_wden vdd 0 sg13g2_buf_4
Xb_wpre_n wpre_n s_wpre_n vdd 0 sg13g2_buf_4
Xb_d d s_d vdd 0 sg13g2_buf_2
Xb_d_rest d_rest s_d vdd 0 sg13g2_buf_4
CWDEN wden 0 {cwden}

* DEVICE UNDER TEST
Xdut d wden wbl wblb vdd 0 sram_wdrv
CWBL wbl 0 {cline}
CWBLB wblb 0 {cline}
XPWBL wbl wpre_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XPWBLB wblb wpre_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XPEQ wbl wpre_n wblb vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* OTHER 15 COLUMNS ON THE SAME WDEN
* They are full drivers with loaded lines, so WDEN sees their gates and the Miller charge
* of their falling lines. Their data come from one buffer of their own.
.subckt wdrv_column d wden wpre_n vdd
Xdriver d wden wbl wblb vdd 0 sram_wdrv
CWBL wbl 0 {cline}
CWBLB wblb 0 {cline}
XPWBL wbl wpre_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XPWBLB wblb wpre_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XPEQ wbl wpre_n wblb vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends wdrv_column
Xc1 d_rest wden wpre_n vdd wdrv_column
Xc2 d_rest wden wpre_n vdd wdrv_column
Xc3 d_rest wden wpre_n vdd wdrv_column
Xc4 d_rest wden wpre_n vdd wdrv_column
Xc5 d_rest wden wpre_n vdd wdrv_column
Xc6 d_rest wden wpre_n vdd wdrv_column
Xc7 d_rest wden wpre_n vdd wdrv_column
Xc8 d_rest wden wpre_n vdd wdrv_column
Xc9 d_rest wden wpre_n vdd wdrv_column
Xc10 d_rest wden wpre_n vdd wdrv_column
Xc11 d_rest wden wpre_n vdd wdrv_column
Xc12 d_rest wden wpre_n vdd wdrv_column
Xc13 d_rest wden wpre_n vdd wdrv_column
Xc14 d_rest wden wpre_n vdd wdrv_column
Xc15 d_rest wden wpre_n vdd wdrv_column

.control
tran 20p $&tstop
let half = supply / 2
let low = 0.1 * supply
meas tran t_wden1 when v(wden)=$&half rise=1
meas tran t_wden2 when v(wden)=$&half rise=2
meas tran t_wblb when v(wblb)=$&low fall=1
meas tran t_wbl when v(wbl)=$&low fall=1

* The line that D keeps high must still be there at the end of each write.
meas tran kept_wbl find v(wbl) at=$&end1
meas tran kept_wblb find v(wblb) at=$&end2
if kept_wbl > 0.9 * supply & kept_wblb > 0.9 * supply & t_wblb > t_wden1 & t_wbl > t_wden2
  let fall_d1 = 1e9 * (t_wblb - t_wden1)
  let fall_d0 = 1e9 * (t_wbl - t_wden2)
  let worse = fall_d1
  if fall_d0 > fall_d1
    let worse = fall_d0
  end
  echo "fall_d1_ns = $&fall_d1"
  echo "fall_d0_ns = $&fall_d0"
  echo "fall_ns = $&worse"
else
  echo "wdrv_write: a write line fell out of turn or did not hold"
end
.endc
.end
