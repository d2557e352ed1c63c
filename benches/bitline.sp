sram16x16 read bit line: capacitance of RBL14 and read current of the cell at row 0, column 15
* written by benches/gen_delay_decks.py, do not edit

.param speed=1
.param iprobe=20u
.option klu method=gear reltol=1e-3

.include $ROOT/cells/sram_array.spice

* SUPPLIES
VDD vdd 0 {vdd}
Vword_off word_off 0 0

* RBL14 FLOATS WITH ITS PRECHARGE AND SA, EVERY OTHER READ LINE HELD AT VDD
* The held lines include the neighbours, so the line's coupling to them counts as load.
Vpre_n pre_n 0 pwl(0 0 0.3n 0 0.35n {vdd})
Vsae sae 0 0
Xpre14 pre_n vdd vdd vdd rbl14 rblb14 vdd sram_precharge
Xsa14 rbl14 rblb14 sae dout14 vdd 0 sram_sa
.ic v(dout14)=0 v(xsa14.doutb)={vdd}
Vrbl0 rbl0 0 {vdd}
Vrbl1 rbl1 0 {vdd}
Vrbl2 rbl2 0 {vdd}
Vrbl3 rbl3 0 {vdd}
Vrbl4 rbl4 0 {vdd}
Vrbl5 rbl5 0 {vdd}
Vrbl6 rbl6 0 {vdd}
Vrbl7 rbl7 0 {vdd}
Vrbl8 rbl8 0 {vdd}
Vrbl9 rbl9 0 {vdd}
Vrbl10 rbl10 0 {vdd}
Vrbl11 rbl11 0 {vdd}
Vrbl12 rbl12 0 {vdd}
Vrbl13 rbl13 0 {vdd}
Vrbl15 rbl15 0 {vdd}
Vrblb0 rblb0 0 {vdd}
Vrblb1 rblb1 0 {vdd}
Vrblb2 rblb2 0 {vdd}
Vrblb3 rblb3 0 {vdd}
Vrblb4 rblb4 0 {vdd}
Vrblb5 rblb5 0 {vdd}
Vrblb6 rblb6 0 {vdd}
Vrblb7 rblb7 0 {vdd}
Vrblb8 rblb8 0 {vdd}
Vrblb9 rblb9 0 {vdd}
Vrblb10 rblb10 0 {vdd}
Vrblb11 rblb11 0 {vdd}
Vrblb12 rblb12 0 {vdd}
Vrblb13 rblb13 0 {vdd}
Vrblb14 rblb14 0 {vdd}
Vrblb15 rblb15 0 {vdd}
Iprobe rbl14 0 pwl(0 0 0.5n 0 0.55n {iprobe} 1.3n {iprobe} 1.35n 0)

* ARRAY: RWL0 RISES AFTER THE CAPACITANCE STEP, ROW 0 COLUMN 15 HOLDS Q = 1, SO ITS
* READ STACK PULLS ON RBLB15
Vrwl rwl0 0 pwl(0 0 1.5n 0 1.55n {vdd})
Xarray
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ rblb0 rblb1 rblb2 rblb3 rblb4 rblb5 rblb6 rblb7 rblb8 rblb9 rblb10 rblb11 rblb12 rblb13 rblb14 rblb15
+ word_off word_off word_off word_off word_off word_off word_off word_off word_off word_off word_off word_off word_off word_off word_off word_off
+ rwl0 word_off word_off word_off word_off word_off word_off word_off word_off word_off word_off word_off word_off word_off word_off word_off
+ vdd 0 sram_array
Xwires
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ rblb0 rblb1 rblb2 rblb3 rblb4 rblb5 rblb6 rblb7 rblb8 rblb9 rblb10 rblb11 rblb12 rblb13 rblb14 rblb15
+ word_off word_off word_off word_off word_off word_off word_off word_off word_off word_off word_off word_off word_off word_off word_off word_off
+ rwl0 word_off word_off word_off word_off word_off word_off word_off word_off word_off word_off word_off word_off word_off word_off word_off
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 sram_periphery_wires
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

.tran 5p 2.5n 0 5p
.save v(rbl14) i(vrblb15)

* FIGURES
* bitline_cap_ff is the probe current times the time RBL14 takes from 50 to 250 mV
* under VDD, the span of a split at SAE, over that 200 mV. read_current_ua is the
* current that RBLB15 draws from its source 0.45 to 0.95 ns after RWL0 rises.
.meas tran t_start when v(rbl14)={vdd - 0.05} fall=1 from=0.5n
.meas tran t_end when v(rbl14)={vdd - 0.25} fall=1 from=0.5n to=1.3n
.meas tran i_line avg i(vrblb15) from=2n to=2.5n
.meas tran bitline_cap_ff param='iprobe*(t_end - t_start)/0.2*1e15'
.meas tran read_current_ua param='-i_line*1e6'
.end
