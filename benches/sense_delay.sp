sram16x16 sense delays: SAE to DOUT on the least split, DOUT to Q at the pin load
* written by benches/gen_delay_decks.py, do not edit

.param speed=1
.param split={speed > 0.5 ? 897.86m : 786.41m}
.param tsae=0.4n
.param tstop={speed > 0.5 ? 2.5n : 4n}
.option klu method=gear reltol=1e-3

.include $ROOT/cells/sram_array.spice

* SUPPLIES
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}
VBENCH vdd_bench 0 {vddl}

* SAE FROM THE LOGIC RAIL THROUGH THE TOP NETLIST'S SHIFTER AND BUFFER
Vsae sae_l 0 pwl(0 0 {tsae} 0 {tsae + 50p} {vddl})
Xls_SAE sae_l sae_s vddl vdd 0 sram_ls_control
Xbuf_SAE sae sae_s vdd 0 sg13g2_buf_8

* COLUMNS: PRECHARGE OFF, WRITE LINES HELD, EVERY WORD LINE LOW
Vpre_n pre_n 0 {vdd}
Vword_off word_off 0 0
Vwbl0 wbl0 0 {vdd}
Vwblb0 wblb0 0 {vdd}
Vwbl1 wbl1 0 {vdd}
Vwblb1 wblb1 0 {vdd}
Vwbl2 wbl2 0 {vdd}
Vwblb2 wblb2 0 {vdd}
Vwbl3 wbl3 0 {vdd}
Vwblb3 wblb3 0 {vdd}
Vwbl4 wbl4 0 {vdd}
Vwblb4 wblb4 0 {vdd}
Vwbl5 wbl5 0 {vdd}
Vwblb5 wblb5 0 {vdd}
Vwbl6 wbl6 0 {vdd}
Vwblb6 wblb6 0 {vdd}
Vwbl7 wbl7 0 {vdd}
Vwblb7 wblb7 0 {vdd}
Vwbl8 wbl8 0 {vdd}
Vwblb8 wblb8 0 {vdd}
Vwbl9 wbl9 0 {vdd}
Vwblb9 wblb9 0 {vdd}
Vwbl10 wbl10 0 {vdd}
Vwblb10 wblb10 0 {vdd}
Vwbl11 wbl11 0 {vdd}
Vwblb11 wblb11 0 {vdd}
Vwbl12 wbl12 0 {vdd}
Vwblb12 wblb12 0 {vdd}
Vwbl13 wbl13 0 {vdd}
Vwblb13 wblb13 0 {vdd}
Vwbl14 wbl14 0 {vdd}
Vwblb14 wblb14 0 {vdd}
Vwbl15 wbl15 0 {vdd}
Vwblb15 wblb15 0 {vdd}
Xpre0 pre_n pre_n wbl0 wblb0 rbl0 rblb0 vdd sram_precharge
Xpre1 pre_n pre_n wbl1 wblb1 rbl1 rblb1 vdd sram_precharge
Xpre2 pre_n pre_n wbl2 wblb2 rbl2 rblb2 vdd sram_precharge
Xpre3 pre_n pre_n wbl3 wblb3 rbl3 rblb3 vdd sram_precharge
Xpre4 pre_n pre_n wbl4 wblb4 rbl4 rblb4 vdd sram_precharge
Xpre5 pre_n pre_n wbl5 wblb5 rbl5 rblb5 vdd sram_precharge
Xpre6 pre_n pre_n wbl6 wblb6 rbl6 rblb6 vdd sram_precharge
Xpre7 pre_n pre_n wbl7 wblb7 rbl7 rblb7 vdd sram_precharge
Xpre8 pre_n pre_n wbl8 wblb8 rbl8 rblb8 vdd sram_precharge
Xpre9 pre_n pre_n wbl9 wblb9 rbl9 rblb9 vdd sram_precharge
Xpre10 pre_n pre_n wbl10 wblb10 rbl10 rblb10 vdd sram_precharge
Xpre11 pre_n pre_n wbl11 wblb11 rbl11 rblb11 vdd sram_precharge
Xpre12 pre_n pre_n wbl12 wblb12 rbl12 rblb12 vdd sram_precharge
Xpre13 pre_n pre_n wbl13 wblb13 rbl13 rblb13 vdd sram_precharge
Xpre14 pre_n pre_n wbl14 wblb14 rbl14 rblb14 vdd sram_precharge
Xpre15 pre_n pre_n wbl15 wblb15 rbl15 rblb15 vdd sram_precharge
Xsa0 rbl0 rblb0 sae dout0 vdd 0 sram_sa
Xsa1 rbl1 rblb1 sae dout1 vdd 0 sram_sa
Xsa2 rbl2 rblb2 sae dout2 vdd 0 sram_sa
Xsa3 rbl3 rblb3 sae dout3 vdd 0 sram_sa
Xsa4 rbl4 rblb4 sae dout4 vdd 0 sram_sa
Xsa5 rbl5 rblb5 sae dout5 vdd 0 sram_sa
Xsa6 rbl6 rblb6 sae dout6 vdd 0 sram_sa
Xsa7 rbl7 rblb7 sae dout7 vdd 0 sram_sa
Xsa8 rbl8 rblb8 sae dout8 vdd 0 sram_sa
Xsa9 rbl9 rblb9 sae dout9 vdd 0 sram_sa
Xsa10 rbl10 rblb10 sae dout10 vdd 0 sram_sa
Xsa11 rbl11 rblb11 sae dout11 vdd 0 sram_sa
Xsa12 rbl12 rblb12 sae dout12 vdd 0 sram_sa
Xsa13 rbl13 rblb13 sae dout13 vdd 0 sram_sa
Xsa14 rbl14 rblb14 sae dout14 vdd 0 sram_sa
Xsa15 rbl15 rblb15 sae dout15 vdd 0 sram_sa
Xarray
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ rblb0 rblb1 rblb2 rblb3 rblb4 rblb5 rblb6 rblb7 rblb8 rblb9 rblb10 rblb11 rblb12 rblb13 rblb14 rblb15
+ word_off word_off word_off word_off word_off word_off word_off word_off word_off word_off word_off word_off word_off word_off word_off word_off
+ word_off word_off word_off word_off word_off word_off word_off word_off word_off word_off word_off word_off word_off word_off word_off word_off
+ vdd 0 sram_array
Xwires
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ rblb0 rblb1 rblb2 rblb3 rblb4 rblb5 rblb6 rblb7 rblb8 rblb9 rblb10 rblb11 rblb12 rblb13 rblb14 rblb15
+ word_off word_off word_off word_off word_off word_off word_off word_off word_off word_off word_off word_off word_off word_off word_off word_off
+ word_off word_off word_off word_off word_off word_off word_off word_off word_off word_off word_off word_off word_off word_off word_off word_off
+ 0 0 0 0 0 0 0 0 pre_n pre_n 0 sae 0 sram_periphery_wires

* READ DATA DOWN TO VDDL AND Q DRIVERS, AS IN THE TOP NETLIST
Xls_DOUT0 dout0 dout0_l vdd vddl 0 sram_ls
Xqbuf0 q0 dout0_l vddl 0 sg13g2_buf_2
Xls_DOUT1 dout1 dout1_l vdd vddl 0 sram_ls
Xqbuf1 q1 dout1_l vddl 0 sg13g2_buf_2
Xls_DOUT2 dout2 dout2_l vdd vddl 0 sram_ls
Xqbuf2 q2 dout2_l vddl 0 sg13g2_buf_2
Xls_DOUT3 dout3 dout3_l vdd vddl 0 sram_ls
Xqbuf3 q3 dout3_l vddl 0 sg13g2_buf_2
Xls_DOUT4 dout4 dout4_l vdd vddl 0 sram_ls
Xqbuf4 q4 dout4_l vddl 0 sg13g2_buf_2
Xls_DOUT5 dout5 dout5_l vdd vddl 0 sram_ls
Xqbuf5 q5 dout5_l vddl 0 sg13g2_buf_2
Xls_DOUT6 dout6 dout6_l vdd vddl 0 sram_ls
Xqbuf6 q6 dout6_l vddl 0 sg13g2_buf_2
Xls_DOUT7 dout7 dout7_l vdd vddl 0 sram_ls
Xqbuf7 q7 dout7_l vddl 0 sg13g2_buf_2
Xls_DOUT8 dout8 dout8_l vdd vddl 0 sram_ls
Xqbuf8 q8 dout8_l vddl 0 sg13g2_buf_2
Xls_DOUT9 dout9 dout9_l vdd vddl 0 sram_ls
Xqbuf9 q9 dout9_l vddl 0 sg13g2_buf_2
Xls_DOUT10 dout10 dout10_l vdd vddl 0 sram_ls
Xqbuf10 q10 dout10_l vddl 0 sg13g2_buf_2
Xls_DOUT11 dout11 dout11_l vdd vddl 0 sram_ls
Xqbuf11 q11 dout11_l vddl 0 sg13g2_buf_2
Xls_DOUT12 dout12 dout12_l vdd vddl 0 sram_ls
Xqbuf12 q12 dout12_l vddl 0 sg13g2_buf_2
Xls_DOUT13 dout13 dout13_l vdd vddl 0 sram_ls
Xqbuf13 q13 dout13_l vddl 0 sg13g2_buf_2
Xls_DOUT14 dout14 dout14_l vdd vddl 0 sram_ls
Xqbuf14 q14 dout14_l vddl 0 sg13g2_buf_2
Xls_DOUT15 dout15 dout15_l vdd vddl 0 sram_ls
Xqbuf15 q15 dout15_l vddl 0 sg13g2_buf_2

* Q LOADS OF THE WHOLE-MACRO DECKS
Xl_q0 ql0 q0 vdd_bench 0 sg13g2_inv_1
Cl_q0 q0 0 10f
Xl_q1 ql1 q1 vdd_bench 0 sg13g2_inv_1
Cl_q1 q1 0 10f
Xl_q2 ql2 q2 vdd_bench 0 sg13g2_inv_1
Cl_q2 q2 0 10f
Xl_q3 ql3 q3 vdd_bench 0 sg13g2_inv_1
Cl_q3 q3 0 10f
Xl_q4 ql4 q4 vdd_bench 0 sg13g2_inv_1
Cl_q4 q4 0 10f
Xl_q5 ql5 q5 vdd_bench 0 sg13g2_inv_1
Cl_q5 q5 0 10f
Xl_q6 ql6 q6 vdd_bench 0 sg13g2_inv_1
Cl_q6 q6 0 10f
Xl_q7 ql7 q7 vdd_bench 0 sg13g2_inv_1
Cl_q7 q7 0 10f
Xl_q8 ql8 q8 vdd_bench 0 sg13g2_inv_1
Cl_q8 q8 0 10f
Xl_q9 ql9 q9 vdd_bench 0 sg13g2_inv_1
Cl_q9 q9 0 10f
Xl_q10 ql10 q10 vdd_bench 0 sg13g2_inv_1
Cl_q10 q10 0 10f
Xl_q11 ql11 q11 vdd_bench 0 sg13g2_inv_1
Cl_q11 q11 0 10f
Xl_q12 ql12 q12 vdd_bench 0 sg13g2_inv_1
Cl_q12 q12 0 10f
Xl_q13 ql13 q13 vdd_bench 0 sg13g2_inv_1
Cl_q13 q13 0 10f
Xl_q14 ql14 q14 vdd_bench 0 sg13g2_inv_1
Cl_q14 q14 0 10f
Xl_q15 ql15 q15 vdd_bench 0 sg13g2_inv_1
Cl_q15 q15 0 10f

* STARTS
* Odd columns read a 1 (RBLB low) and even columns a 0, each SA holding the other value,
* so every DOUT and Q moves and both edges are timed. The read lines float on the
* extracted array from their preset split, which is the least split at SAE that a tt
* read records in the same mode.
.ic v(rblb0)={vdd} v(rbl0)={vdd - split} v(dout0)={1*vdd} v(xsa0.doutb)={0*vdd}
.ic v(rbl1)={vdd} v(rblb1)={vdd - split} v(dout1)={0*vdd} v(xsa1.doutb)={1*vdd}
.ic v(rblb2)={vdd} v(rbl2)={vdd - split} v(dout2)={1*vdd} v(xsa2.doutb)={0*vdd}
.ic v(rbl3)={vdd} v(rblb3)={vdd - split} v(dout3)={0*vdd} v(xsa3.doutb)={1*vdd}
.ic v(rblb4)={vdd} v(rbl4)={vdd - split} v(dout4)={1*vdd} v(xsa4.doutb)={0*vdd}
.ic v(rbl5)={vdd} v(rblb5)={vdd - split} v(dout5)={0*vdd} v(xsa5.doutb)={1*vdd}
.ic v(rblb6)={vdd} v(rbl6)={vdd - split} v(dout6)={1*vdd} v(xsa6.doutb)={0*vdd}
.ic v(rbl7)={vdd} v(rblb7)={vdd - split} v(dout7)={0*vdd} v(xsa7.doutb)={1*vdd}
.ic v(rblb8)={vdd} v(rbl8)={vdd - split} v(dout8)={1*vdd} v(xsa8.doutb)={0*vdd}
.ic v(rbl9)={vdd} v(rblb9)={vdd - split} v(dout9)={0*vdd} v(xsa9.doutb)={1*vdd}
.ic v(rblb10)={vdd} v(rbl10)={vdd - split} v(dout10)={1*vdd} v(xsa10.doutb)={0*vdd}
.ic v(rbl11)={vdd} v(rblb11)={vdd - split} v(dout11)={0*vdd} v(xsa11.doutb)={1*vdd}
.ic v(rblb12)={vdd} v(rbl12)={vdd - split} v(dout12)={1*vdd} v(xsa12.doutb)={0*vdd}
.ic v(rbl13)={vdd} v(rblb13)={vdd - split} v(dout13)={0*vdd} v(xsa13.doutb)={1*vdd}
.ic v(rblb14)={vdd} v(rbl14)={vdd - split} v(dout14)={1*vdd} v(xsa14.doutb)={0*vdd}
.ic v(rbl15)={vdd} v(rblb15)={vdd - split} v(dout15)={0*vdd} v(xsa15.doutb)={1*vdd}
.ic v(xarray.xr0c0.q)={0*vdd} v(xarray.xr0c0.qb)={1*vdd} v(xarray.xr0c1.q)={1*vdd} v(xarray.xr0c1.qb)={0*vdd} v(xarray.xr0c2.q)={0*vdd} v(xarray.xr0c2.qb)={1*vdd} v(xarray.xr0c3.q)={1*vdd} v(xarray.xr0c3.qb)={0*vdd}
.ic v(xarray.xr0c4.q)={0*vdd} v(xarray.xr0c4.qb)={1*vdd} v(xarray.xr0c5.q)={1*vdd} v(xarray.xr0c5.qb)={0*vdd} v(xarray.xr0c6.q)={0*vdd} v(xarray.xr0c6.qb)={1*vdd} v(xarray.xr0c7.q)={1*vdd} v(xarray.xr0c7.qb)={0*vdd}
.ic v(xarray.xr0c8.q)={0*vdd} v(xarray.xr0c8.qb)={1*vdd} v(xarray.xr0c9.q)={1*vdd} v(xarray.xr0c9.qb)={0*vdd} v(xarray.xr0c10.q)={0*vdd} v(xarray.xr0c10.qb)={1*vdd} v(xarray.xr0c11.q)={1*vdd} v(xarray.xr0c11.qb)={0*vdd}
.ic v(xarray.xr0c12.q)={0*vdd} v(xarray.xr0c12.qb)={1*vdd} v(xarray.xr0c13.q)={1*vdd} v(xarray.xr0c13.qb)={0*vdd} v(xarray.xr0c14.q)={0*vdd} v(xarray.xr0c14.qb)={1*vdd} v(xarray.xr0c15.q)={1*vdd} v(xarray.xr0c15.qb)={0*vdd}
.ic v(xarray.xr1c0.q)={1*vdd} v(xarray.xr1c0.qb)={0*vdd} v(xarray.xr1c1.q)={0*vdd} v(xarray.xr1c1.qb)={1*vdd} v(xarray.xr1c2.q)={1*vdd} v(xarray.xr1c2.qb)={0*vdd} v(xarray.xr1c3.q)={0*vdd} v(xarray.xr1c3.qb)={1*vdd}
.ic v(xarray.xr1c4.q)={1*vdd} v(xarray.xr1c4.qb)={0*vdd} v(xarray.xr1c5.q)={0*vdd} v(xarray.xr1c5.qb)={1*vdd} v(xarray.xr1c6.q)={1*vdd} v(xarray.xr1c6.qb)={0*vdd} v(xarray.xr1c7.q)={0*vdd} v(xarray.xr1c7.qb)={1*vdd}
.ic v(xarray.xr1c8.q)={1*vdd} v(xarray.xr1c8.qb)={0*vdd} v(xarray.xr1c9.q)={0*vdd} v(xarray.xr1c9.qb)={1*vdd} v(xarray.xr1c10.q)={1*vdd} v(xarray.xr1c10.qb)={0*vdd} v(xarray.xr1c11.q)={0*vdd} v(xarray.xr1c11.qb)={1*vdd}
.ic v(xarray.xr1c12.q)={1*vdd} v(xarray.xr1c12.qb)={0*vdd} v(xarray.xr1c13.q)={0*vdd} v(xarray.xr1c13.qb)={1*vdd} v(xarray.xr1c14.q)={1*vdd} v(xarray.xr1c14.qb)={0*vdd} v(xarray.xr1c15.q)={0*vdd} v(xarray.xr1c15.qb)={1*vdd}
.ic v(xarray.xr2c0.q)={0*vdd} v(xarray.xr2c0.qb)={1*vdd} v(xarray.xr2c1.q)={1*vdd} v(xarray.xr2c1.qb)={0*vdd} v(xarray.xr2c2.q)={0*vdd} v(xarray.xr2c2.qb)={1*vdd} v(xarray.xr2c3.q)={1*vdd} v(xarray.xr2c3.qb)={0*vdd}
.ic v(xarray.xr2c4.q)={0*vdd} v(xarray.xr2c4.qb)={1*vdd} v(xarray.xr2c5.q)={1*vdd} v(xarray.xr2c5.qb)={0*vdd} v(xarray.xr2c6.q)={0*vdd} v(xarray.xr2c6.qb)={1*vdd} v(xarray.xr2c7.q)={1*vdd} v(xarray.xr2c7.qb)={0*vdd}
.ic v(xarray.xr2c8.q)={0*vdd} v(xarray.xr2c8.qb)={1*vdd} v(xarray.xr2c9.q)={1*vdd} v(xarray.xr2c9.qb)={0*vdd} v(xarray.xr2c10.q)={0*vdd} v(xarray.xr2c10.qb)={1*vdd} v(xarray.xr2c11.q)={1*vdd} v(xarray.xr2c11.qb)={0*vdd}
.ic v(xarray.xr2c12.q)={0*vdd} v(xarray.xr2c12.qb)={1*vdd} v(xarray.xr2c13.q)={1*vdd} v(xarray.xr2c13.qb)={0*vdd} v(xarray.xr2c14.q)={0*vdd} v(xarray.xr2c14.qb)={1*vdd} v(xarray.xr2c15.q)={1*vdd} v(xarray.xr2c15.qb)={0*vdd}
.ic v(xarray.xr3c0.q)={1*vdd} v(xarray.xr3c0.qb)={0*vdd} v(xarray.xr3c1.q)={0*vdd} v(xarray.xr3c1.qb)={1*vdd} v(xarray.xr3c2.q)={1*vdd} v(xarray.xr3c2.qb)={0*vdd} v(xarray.xr3c3.q)={0*vdd} v(xarray.xr3c3.qb)={1*vdd}
.ic v(xarray.xr3c4.q)={1*vdd} v(xarray.xr3c4.qb)={0*vdd} v(xarray.xr3c5.q)={0*vdd} v(xarray.xr3c5.qb)={1*vdd} v(xarray.xr3c6.q)={1*vdd} v(xarray.xr3c6.qb)={0*vdd} v(xarray.xr3c7.q)={0*vdd} v(xarray.xr3c7.qb)={1*vdd}
.ic v(xarray.xr3c8.q)={1*vdd} v(xarray.xr3c8.qb)={0*vdd} v(xarray.xr3c9.q)={0*vdd} v(xarray.xr3c9.qb)={1*vdd} v(xarray.xr3c10.q)={1*vdd} v(xarray.xr3c10.qb)={0*vdd} v(xarray.xr3c11.q)={0*vdd} v(xarray.xr3c11.qb)={1*vdd}
.ic v(xarray.xr3c12.q)={1*vdd} v(xarray.xr3c12.qb)={0*vdd} v(xarray.xr3c13.q)={0*vdd} v(xarray.xr3c13.qb)={1*vdd} v(xarray.xr3c14.q)={1*vdd} v(xarray.xr3c14.qb)={0*vdd} v(xarray.xr3c15.q)={0*vdd} v(xarray.xr3c15.qb)={1*vdd}
.ic v(xarray.xr4c0.q)={0*vdd} v(xarray.xr4c0.qb)={1*vdd} v(xarray.xr4c1.q)={1*vdd} v(xarray.xr4c1.qb)={0*vdd} v(xarray.xr4c2.q)={0*vdd} v(xarray.xr4c2.qb)={1*vdd} v(xarray.xr4c3.q)={1*vdd} v(xarray.xr4c3.qb)={0*vdd}
.ic v(xarray.xr4c4.q)={0*vdd} v(xarray.xr4c4.qb)={1*vdd} v(xarray.xr4c5.q)={1*vdd} v(xarray.xr4c5.qb)={0*vdd} v(xarray.xr4c6.q)={0*vdd} v(xarray.xr4c6.qb)={1*vdd} v(xarray.xr4c7.q)={1*vdd} v(xarray.xr4c7.qb)={0*vdd}
.ic v(xarray.xr4c8.q)={0*vdd} v(xarray.xr4c8.qb)={1*vdd} v(xarray.xr4c9.q)={1*vdd} v(xarray.xr4c9.qb)={0*vdd} v(xarray.xr4c10.q)={0*vdd} v(xarray.xr4c10.qb)={1*vdd} v(xarray.xr4c11.q)={1*vdd} v(xarray.xr4c11.qb)={0*vdd}
.ic v(xarray.xr4c12.q)={0*vdd} v(xarray.xr4c12.qb)={1*vdd} v(xarray.xr4c13.q)={1*vdd} v(xarray.xr4c13.qb)={0*vdd} v(xarray.xr4c14.q)={0*vdd} v(xarray.xr4c14.qb)={1*vdd} v(xarray.xr4c15.q)={1*vdd} v(xarray.xr4c15.qb)={0*vdd}
.ic v(xarray.xr5c0.q)={1*vdd} v(xarray.xr5c0.qb)={0*vdd} v(xarray.xr5c1.q)={0*vdd} v(xarray.xr5c1.qb)={1*vdd} v(xarray.xr5c2.q)={1*vdd} v(xarray.xr5c2.qb)={0*vdd} v(xarray.xr5c3.q)={0*vdd} v(xarray.xr5c3.qb)={1*vdd}
.ic v(xarray.xr5c4.q)={1*vdd} v(xarray.xr5c4.qb)={0*vdd} v(xarray.xr5c5.q)={0*vdd} v(xarray.xr5c5.qb)={1*vdd} v(xarray.xr5c6.q)={1*vdd} v(xarray.xr5c6.qb)={0*vdd} v(xarray.xr5c7.q)={0*vdd} v(xarray.xr5c7.qb)={1*vdd}
.ic v(xarray.xr5c8.q)={1*vdd} v(xarray.xr5c8.qb)={0*vdd} v(xarray.xr5c9.q)={0*vdd} v(xarray.xr5c9.qb)={1*vdd} v(xarray.xr5c10.q)={1*vdd} v(xarray.xr5c10.qb)={0*vdd} v(xarray.xr5c11.q)={0*vdd} v(xarray.xr5c11.qb)={1*vdd}
.ic v(xarray.xr5c12.q)={1*vdd} v(xarray.xr5c12.qb)={0*vdd} v(xarray.xr5c13.q)={0*vdd} v(xarray.xr5c13.qb)={1*vdd} v(xarray.xr5c14.q)={1*vdd} v(xarray.xr5c14.qb)={0*vdd} v(xarray.xr5c15.q)={0*vdd} v(xarray.xr5c15.qb)={1*vdd}
.ic v(xarray.xr6c0.q)={0*vdd} v(xarray.xr6c0.qb)={1*vdd} v(xarray.xr6c1.q)={1*vdd} v(xarray.xr6c1.qb)={0*vdd} v(xarray.xr6c2.q)={0*vdd} v(xarray.xr6c2.qb)={1*vdd} v(xarray.xr6c3.q)={1*vdd} v(xarray.xr6c3.qb)={0*vdd}
.ic v(xarray.xr6c4.q)={0*vdd} v(xarray.xr6c4.qb)={1*vdd} v(xarray.xr6c5.q)={1*vdd} v(xarray.xr6c5.qb)={0*vdd} v(xarray.xr6c6.q)={0*vdd} v(xarray.xr6c6.qb)={1*vdd} v(xarray.xr6c7.q)={1*vdd} v(xarray.xr6c7.qb)={0*vdd}
.ic v(xarray.xr6c8.q)={0*vdd} v(xarray.xr6c8.qb)={1*vdd} v(xarray.xr6c9.q)={1*vdd} v(xarray.xr6c9.qb)={0*vdd} v(xarray.xr6c10.q)={0*vdd} v(xarray.xr6c10.qb)={1*vdd} v(xarray.xr6c11.q)={1*vdd} v(xarray.xr6c11.qb)={0*vdd}
.ic v(xarray.xr6c12.q)={0*vdd} v(xarray.xr6c12.qb)={1*vdd} v(xarray.xr6c13.q)={1*vdd} v(xarray.xr6c13.qb)={0*vdd} v(xarray.xr6c14.q)={0*vdd} v(xarray.xr6c14.qb)={1*vdd} v(xarray.xr6c15.q)={1*vdd} v(xarray.xr6c15.qb)={0*vdd}
.ic v(xarray.xr7c0.q)={1*vdd} v(xarray.xr7c0.qb)={0*vdd} v(xarray.xr7c1.q)={0*vdd} v(xarray.xr7c1.qb)={1*vdd} v(xarray.xr7c2.q)={1*vdd} v(xarray.xr7c2.qb)={0*vdd} v(xarray.xr7c3.q)={0*vdd} v(xarray.xr7c3.qb)={1*vdd}
.ic v(xarray.xr7c4.q)={1*vdd} v(xarray.xr7c4.qb)={0*vdd} v(xarray.xr7c5.q)={0*vdd} v(xarray.xr7c5.qb)={1*vdd} v(xarray.xr7c6.q)={1*vdd} v(xarray.xr7c6.qb)={0*vdd} v(xarray.xr7c7.q)={0*vdd} v(xarray.xr7c7.qb)={1*vdd}
.ic v(xarray.xr7c8.q)={1*vdd} v(xarray.xr7c8.qb)={0*vdd} v(xarray.xr7c9.q)={0*vdd} v(xarray.xr7c9.qb)={1*vdd} v(xarray.xr7c10.q)={1*vdd} v(xarray.xr7c10.qb)={0*vdd} v(xarray.xr7c11.q)={0*vdd} v(xarray.xr7c11.qb)={1*vdd}
.ic v(xarray.xr7c12.q)={1*vdd} v(xarray.xr7c12.qb)={0*vdd} v(xarray.xr7c13.q)={0*vdd} v(xarray.xr7c13.qb)={1*vdd} v(xarray.xr7c14.q)={1*vdd} v(xarray.xr7c14.qb)={0*vdd} v(xarray.xr7c15.q)={0*vdd} v(xarray.xr7c15.qb)={1*vdd}
.ic v(xarray.xr8c0.q)={0*vdd} v(xarray.xr8c0.qb)={1*vdd} v(xarray.xr8c1.q)={1*vdd} v(xarray.xr8c1.qb)={0*vdd} v(xarray.xr8c2.q)={0*vdd} v(xarray.xr8c2.qb)={1*vdd} v(xarray.xr8c3.q)={1*vdd} v(xarray.xr8c3.qb)={0*vdd}
.ic v(xarray.xr8c4.q)={0*vdd} v(xarray.xr8c4.qb)={1*vdd} v(xarray.xr8c5.q)={1*vdd} v(xarray.xr8c5.qb)={0*vdd} v(xarray.xr8c6.q)={0*vdd} v(xarray.xr8c6.qb)={1*vdd} v(xarray.xr8c7.q)={1*vdd} v(xarray.xr8c7.qb)={0*vdd}
.ic v(xarray.xr8c8.q)={0*vdd} v(xarray.xr8c8.qb)={1*vdd} v(xarray.xr8c9.q)={1*vdd} v(xarray.xr8c9.qb)={0*vdd} v(xarray.xr8c10.q)={0*vdd} v(xarray.xr8c10.qb)={1*vdd} v(xarray.xr8c11.q)={1*vdd} v(xarray.xr8c11.qb)={0*vdd}
.ic v(xarray.xr8c12.q)={0*vdd} v(xarray.xr8c12.qb)={1*vdd} v(xarray.xr8c13.q)={1*vdd} v(xarray.xr8c13.qb)={0*vdd} v(xarray.xr8c14.q)={0*vdd} v(xarray.xr8c14.qb)={1*vdd} v(xarray.xr8c15.q)={1*vdd} v(xarray.xr8c15.qb)={0*vdd}
.ic v(xarray.xr9c0.q)={1*vdd} v(xarray.xr9c0.qb)={0*vdd} v(xarray.xr9c1.q)={0*vdd} v(xarray.xr9c1.qb)={1*vdd} v(xarray.xr9c2.q)={1*vdd} v(xarray.xr9c2.qb)={0*vdd} v(xarray.xr9c3.q)={0*vdd} v(xarray.xr9c3.qb)={1*vdd}
.ic v(xarray.xr9c4.q)={1*vdd} v(xarray.xr9c4.qb)={0*vdd} v(xarray.xr9c5.q)={0*vdd} v(xarray.xr9c5.qb)={1*vdd} v(xarray.xr9c6.q)={1*vdd} v(xarray.xr9c6.qb)={0*vdd} v(xarray.xr9c7.q)={0*vdd} v(xarray.xr9c7.qb)={1*vdd}
.ic v(xarray.xr9c8.q)={1*vdd} v(xarray.xr9c8.qb)={0*vdd} v(xarray.xr9c9.q)={0*vdd} v(xarray.xr9c9.qb)={1*vdd} v(xarray.xr9c10.q)={1*vdd} v(xarray.xr9c10.qb)={0*vdd} v(xarray.xr9c11.q)={0*vdd} v(xarray.xr9c11.qb)={1*vdd}
.ic v(xarray.xr9c12.q)={1*vdd} v(xarray.xr9c12.qb)={0*vdd} v(xarray.xr9c13.q)={0*vdd} v(xarray.xr9c13.qb)={1*vdd} v(xarray.xr9c14.q)={1*vdd} v(xarray.xr9c14.qb)={0*vdd} v(xarray.xr9c15.q)={0*vdd} v(xarray.xr9c15.qb)={1*vdd}
.ic v(xarray.xr10c0.q)={0*vdd} v(xarray.xr10c0.qb)={1*vdd} v(xarray.xr10c1.q)={1*vdd} v(xarray.xr10c1.qb)={0*vdd} v(xarray.xr10c2.q)={0*vdd} v(xarray.xr10c2.qb)={1*vdd} v(xarray.xr10c3.q)={1*vdd} v(xarray.xr10c3.qb)={0*vdd}
.ic v(xarray.xr10c4.q)={0*vdd} v(xarray.xr10c4.qb)={1*vdd} v(xarray.xr10c5.q)={1*vdd} v(xarray.xr10c5.qb)={0*vdd} v(xarray.xr10c6.q)={0*vdd} v(xarray.xr10c6.qb)={1*vdd} v(xarray.xr10c7.q)={1*vdd} v(xarray.xr10c7.qb)={0*vdd}
.ic v(xarray.xr10c8.q)={0*vdd} v(xarray.xr10c8.qb)={1*vdd} v(xarray.xr10c9.q)={1*vdd} v(xarray.xr10c9.qb)={0*vdd} v(xarray.xr10c10.q)={0*vdd} v(xarray.xr10c10.qb)={1*vdd} v(xarray.xr10c11.q)={1*vdd} v(xarray.xr10c11.qb)={0*vdd}
.ic v(xarray.xr10c12.q)={0*vdd} v(xarray.xr10c12.qb)={1*vdd} v(xarray.xr10c13.q)={1*vdd} v(xarray.xr10c13.qb)={0*vdd} v(xarray.xr10c14.q)={0*vdd} v(xarray.xr10c14.qb)={1*vdd} v(xarray.xr10c15.q)={1*vdd} v(xarray.xr10c15.qb)={0*vdd}
.ic v(xarray.xr11c0.q)={1*vdd} v(xarray.xr11c0.qb)={0*vdd} v(xarray.xr11c1.q)={0*vdd} v(xarray.xr11c1.qb)={1*vdd} v(xarray.xr11c2.q)={1*vdd} v(xarray.xr11c2.qb)={0*vdd} v(xarray.xr11c3.q)={0*vdd} v(xarray.xr11c3.qb)={1*vdd}
.ic v(xarray.xr11c4.q)={1*vdd} v(xarray.xr11c4.qb)={0*vdd} v(xarray.xr11c5.q)={0*vdd} v(xarray.xr11c5.qb)={1*vdd} v(xarray.xr11c6.q)={1*vdd} v(xarray.xr11c6.qb)={0*vdd} v(xarray.xr11c7.q)={0*vdd} v(xarray.xr11c7.qb)={1*vdd}
.ic v(xarray.xr11c8.q)={1*vdd} v(xarray.xr11c8.qb)={0*vdd} v(xarray.xr11c9.q)={0*vdd} v(xarray.xr11c9.qb)={1*vdd} v(xarray.xr11c10.q)={1*vdd} v(xarray.xr11c10.qb)={0*vdd} v(xarray.xr11c11.q)={0*vdd} v(xarray.xr11c11.qb)={1*vdd}
.ic v(xarray.xr11c12.q)={1*vdd} v(xarray.xr11c12.qb)={0*vdd} v(xarray.xr11c13.q)={0*vdd} v(xarray.xr11c13.qb)={1*vdd} v(xarray.xr11c14.q)={1*vdd} v(xarray.xr11c14.qb)={0*vdd} v(xarray.xr11c15.q)={0*vdd} v(xarray.xr11c15.qb)={1*vdd}
.ic v(xarray.xr12c0.q)={0*vdd} v(xarray.xr12c0.qb)={1*vdd} v(xarray.xr12c1.q)={1*vdd} v(xarray.xr12c1.qb)={0*vdd} v(xarray.xr12c2.q)={0*vdd} v(xarray.xr12c2.qb)={1*vdd} v(xarray.xr12c3.q)={1*vdd} v(xarray.xr12c3.qb)={0*vdd}
.ic v(xarray.xr12c4.q)={0*vdd} v(xarray.xr12c4.qb)={1*vdd} v(xarray.xr12c5.q)={1*vdd} v(xarray.xr12c5.qb)={0*vdd} v(xarray.xr12c6.q)={0*vdd} v(xarray.xr12c6.qb)={1*vdd} v(xarray.xr12c7.q)={1*vdd} v(xarray.xr12c7.qb)={0*vdd}
.ic v(xarray.xr12c8.q)={0*vdd} v(xarray.xr12c8.qb)={1*vdd} v(xarray.xr12c9.q)={1*vdd} v(xarray.xr12c9.qb)={0*vdd} v(xarray.xr12c10.q)={0*vdd} v(xarray.xr12c10.qb)={1*vdd} v(xarray.xr12c11.q)={1*vdd} v(xarray.xr12c11.qb)={0*vdd}
.ic v(xarray.xr12c12.q)={0*vdd} v(xarray.xr12c12.qb)={1*vdd} v(xarray.xr12c13.q)={1*vdd} v(xarray.xr12c13.qb)={0*vdd} v(xarray.xr12c14.q)={0*vdd} v(xarray.xr12c14.qb)={1*vdd} v(xarray.xr12c15.q)={1*vdd} v(xarray.xr12c15.qb)={0*vdd}
.ic v(xarray.xr13c0.q)={1*vdd} v(xarray.xr13c0.qb)={0*vdd} v(xarray.xr13c1.q)={0*vdd} v(xarray.xr13c1.qb)={1*vdd} v(xarray.xr13c2.q)={1*vdd} v(xarray.xr13c2.qb)={0*vdd} v(xarray.xr13c3.q)={0*vdd} v(xarray.xr13c3.qb)={1*vdd}
.ic v(xarray.xr13c4.q)={1*vdd} v(xarray.xr13c4.qb)={0*vdd} v(xarray.xr13c5.q)={0*vdd} v(xarray.xr13c5.qb)={1*vdd} v(xarray.xr13c6.q)={1*vdd} v(xarray.xr13c6.qb)={0*vdd} v(xarray.xr13c7.q)={0*vdd} v(xarray.xr13c7.qb)={1*vdd}
.ic v(xarray.xr13c8.q)={1*vdd} v(xarray.xr13c8.qb)={0*vdd} v(xarray.xr13c9.q)={0*vdd} v(xarray.xr13c9.qb)={1*vdd} v(xarray.xr13c10.q)={1*vdd} v(xarray.xr13c10.qb)={0*vdd} v(xarray.xr13c11.q)={0*vdd} v(xarray.xr13c11.qb)={1*vdd}
.ic v(xarray.xr13c12.q)={1*vdd} v(xarray.xr13c12.qb)={0*vdd} v(xarray.xr13c13.q)={0*vdd} v(xarray.xr13c13.qb)={1*vdd} v(xarray.xr13c14.q)={1*vdd} v(xarray.xr13c14.qb)={0*vdd} v(xarray.xr13c15.q)={0*vdd} v(xarray.xr13c15.qb)={1*vdd}
.ic v(xarray.xr14c0.q)={0*vdd} v(xarray.xr14c0.qb)={1*vdd} v(xarray.xr14c1.q)={1*vdd} v(xarray.xr14c1.qb)={0*vdd} v(xarray.xr14c2.q)={0*vdd} v(xarray.xr14c2.qb)={1*vdd} v(xarray.xr14c3.q)={1*vdd} v(xarray.xr14c3.qb)={0*vdd}
.ic v(xarray.xr14c4.q)={0*vdd} v(xarray.xr14c4.qb)={1*vdd} v(xarray.xr14c5.q)={1*vdd} v(xarray.xr14c5.qb)={0*vdd} v(xarray.xr14c6.q)={0*vdd} v(xarray.xr14c6.qb)={1*vdd} v(xarray.xr14c7.q)={1*vdd} v(xarray.xr14c7.qb)={0*vdd}
.ic v(xarray.xr14c8.q)={0*vdd} v(xarray.xr14c8.qb)={1*vdd} v(xarray.xr14c9.q)={1*vdd} v(xarray.xr14c9.qb)={0*vdd} v(xarray.xr14c10.q)={0*vdd} v(xarray.xr14c10.qb)={1*vdd} v(xarray.xr14c11.q)={1*vdd} v(xarray.xr14c11.qb)={0*vdd}
.ic v(xarray.xr14c12.q)={0*vdd} v(xarray.xr14c12.qb)={1*vdd} v(xarray.xr14c13.q)={1*vdd} v(xarray.xr14c13.qb)={0*vdd} v(xarray.xr14c14.q)={0*vdd} v(xarray.xr14c14.qb)={1*vdd} v(xarray.xr14c15.q)={1*vdd} v(xarray.xr14c15.qb)={0*vdd}
.ic v(xarray.xr15c0.q)={1*vdd} v(xarray.xr15c0.qb)={0*vdd} v(xarray.xr15c1.q)={0*vdd} v(xarray.xr15c1.qb)={1*vdd} v(xarray.xr15c2.q)={1*vdd} v(xarray.xr15c2.qb)={0*vdd} v(xarray.xr15c3.q)={0*vdd} v(xarray.xr15c3.qb)={1*vdd}
.ic v(xarray.xr15c4.q)={1*vdd} v(xarray.xr15c4.qb)={0*vdd} v(xarray.xr15c5.q)={0*vdd} v(xarray.xr15c5.qb)={1*vdd} v(xarray.xr15c6.q)={1*vdd} v(xarray.xr15c6.qb)={0*vdd} v(xarray.xr15c7.q)={0*vdd} v(xarray.xr15c7.qb)={1*vdd}
.ic v(xarray.xr15c8.q)={1*vdd} v(xarray.xr15c8.qb)={0*vdd} v(xarray.xr15c9.q)={0*vdd} v(xarray.xr15c9.qb)={1*vdd} v(xarray.xr15c10.q)={1*vdd} v(xarray.xr15c10.qb)={0*vdd} v(xarray.xr15c11.q)={0*vdd} v(xarray.xr15c11.qb)={1*vdd}
.ic v(xarray.xr15c12.q)={1*vdd} v(xarray.xr15c12.qb)={0*vdd} v(xarray.xr15c13.q)={0*vdd} v(xarray.xr15c13.qb)={1*vdd} v(xarray.xr15c14.q)={1*vdd} v(xarray.xr15c14.qb)={0*vdd} v(xarray.xr15c15.q)={0*vdd} v(xarray.xr15c15.qb)={1*vdd}

.tran 5p {tstop} 0 5p
.save v(sae) v(dout0) v(q0) v(dout1) v(q1) v(dout2) v(q2) v(dout3) v(q3) v(dout4) v(q4) v(dout5) v(q5) v(dout6) v(q6) v(dout7) v(q7) v(dout8) v(q8) v(dout9) v(q9) v(dout10) v(q10) v(dout11) v(q11) v(dout12) v(q12) v(dout13) v(q13) v(dout14) v(q14) v(dout15) v(q15)

* DELAYS
* sae_to_dout_ns runs from SAE at 50% of VDD to the last DOUT at 50% of VDD, and
* dout_to_q_ns from each DOUT to its Q pin at 50% of VDDL, the worse of both edges.
* A DOUT or Q that does not move fails its measure.
.meas tran t_sae when v(sae)={vdd/2} rise=1
.meas tran t_dout0 when v(dout0)={vdd/2} fall=1 from={tsae}
.meas tran t_q0 when v(q0)={vddl/2} fall=1 from={tsae}
.meas tran t_dout1 when v(dout1)={vdd/2} rise=1 from={tsae}
.meas tran t_q1 when v(q1)={vddl/2} rise=1 from={tsae}
.meas tran t_dout2 when v(dout2)={vdd/2} fall=1 from={tsae}
.meas tran t_q2 when v(q2)={vddl/2} fall=1 from={tsae}
.meas tran t_dout3 when v(dout3)={vdd/2} rise=1 from={tsae}
.meas tran t_q3 when v(q3)={vddl/2} rise=1 from={tsae}
.meas tran t_dout4 when v(dout4)={vdd/2} fall=1 from={tsae}
.meas tran t_q4 when v(q4)={vddl/2} fall=1 from={tsae}
.meas tran t_dout5 when v(dout5)={vdd/2} rise=1 from={tsae}
.meas tran t_q5 when v(q5)={vddl/2} rise=1 from={tsae}
.meas tran t_dout6 when v(dout6)={vdd/2} fall=1 from={tsae}
.meas tran t_q6 when v(q6)={vddl/2} fall=1 from={tsae}
.meas tran t_dout7 when v(dout7)={vdd/2} rise=1 from={tsae}
.meas tran t_q7 when v(q7)={vddl/2} rise=1 from={tsae}
.meas tran t_dout8 when v(dout8)={vdd/2} fall=1 from={tsae}
.meas tran t_q8 when v(q8)={vddl/2} fall=1 from={tsae}
.meas tran t_dout9 when v(dout9)={vdd/2} rise=1 from={tsae}
.meas tran t_q9 when v(q9)={vddl/2} rise=1 from={tsae}
.meas tran t_dout10 when v(dout10)={vdd/2} fall=1 from={tsae}
.meas tran t_q10 when v(q10)={vddl/2} fall=1 from={tsae}
.meas tran t_dout11 when v(dout11)={vdd/2} rise=1 from={tsae}
.meas tran t_q11 when v(q11)={vddl/2} rise=1 from={tsae}
.meas tran t_dout12 when v(dout12)={vdd/2} fall=1 from={tsae}
.meas tran t_q12 when v(q12)={vddl/2} fall=1 from={tsae}
.meas tran t_dout13 when v(dout13)={vdd/2} rise=1 from={tsae}
.meas tran t_q13 when v(q13)={vddl/2} rise=1 from={tsae}
.meas tran t_dout14 when v(dout14)={vdd/2} fall=1 from={tsae}
.meas tran t_q14 when v(q14)={vddl/2} fall=1 from={tsae}
.meas tran t_dout15 when v(dout15)={vdd/2} rise=1 from={tsae}
.meas tran t_q15 when v(q15)={vddl/2} rise=1 from={tsae}
.meas tran sae_to_dout_ns param='(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(t_dout0, t_dout1), t_dout2), t_dout3), t_dout4), t_dout5), t_dout6), t_dout7), t_dout8), t_dout9), t_dout10), t_dout11), t_dout12), t_dout13), t_dout14), t_dout15) - t_sae)*1e9'
.meas tran dout_to_q_ns param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max((t_q0 - t_dout0), (t_q1 - t_dout1)), (t_q2 - t_dout2)), (t_q3 - t_dout3)), (t_q4 - t_dout4)), (t_q5 - t_dout5)), (t_q6 - t_dout6)), (t_q7 - t_dout7)), (t_q8 - t_dout8)), (t_q9 - t_dout9)), (t_q10 - t_dout10)), (t_q11 - t_dout11)), (t_q12 - t_dout12)), (t_q13 - t_dout13)), (t_q14 - t_dout14)), (t_q15 - t_dout15))*1e9'
.end
