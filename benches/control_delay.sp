sram16x16 control delays: TCLK to SAE and to the selected read word line, one read
* written by benches/gen_delay_decks.py, do not edit

.param speed=1
.param e0=6
.param launch={speed > 0.5 ? 1 : 2.5}
.param sae_late={speed > 0.5 ? 1.8 : 2.2}
.param rwl_late={speed > 0.5 ? 2.0 : 2.4}
.param tstop={(e0 + max(launch + sae_late, 0.5 + rwl_late) + 0.3)*1n}
.option klu method=gear reltol=1e-3

.include $ROOT/cells/sram_array.spice
.include $ROOT/cells/sram_decoder.spice
.include $ROOT/build/seq/sram_seq.spice

* SUPPLIES
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}
VBENCH vdd_bench 0 {vddl}

* CLOCK, RESET AND REQUEST THROUGH KIT BUFFERS
* A read of word 15 is taken at e0. The address moves with EN, so AQ changes at the
* accepting edge and the decoder settles in the race with RWL_EN, as in a read.
Vtclk s_tclk 0 sin({vddl/2} {vddl/2} 1G 0 0 0)
Vrst_n s_rst_n 0 pwl(0 0 2.3n 0 2.35n {vddl})
Ven s_en 0 pwl(0 0 {(e0 - 0.75)*1n} 0 {(e0 - 0.75)*1n + 50p} {vddl} {(e0 + 0.25)*1n} {vddl} {(e0 + 0.25)*1n + 50p} 0)
Va s_a 0 pwl(0 0 {(e0 - 0.75)*1n} 0 {(e0 - 0.75)*1n + 50p} {vddl})
Vspeed s_speed 0 {speed*vddl}
Xb_tclk tclk s_tclk vdd_bench 0 sg13g2_buf_2
Xb_rst_n rst_n s_rst_n vdd_bench 0 sg13g2_buf_2
Xb_en en s_en vdd_bench 0 sg13g2_buf_2
Xb_speed speed s_speed vdd_bench 0 sg13g2_buf_2
Xb_a0 a0 s_a vdd_bench 0 sg13g2_buf_2
Xb_a1 a1 s_a vdd_bench 0 sg13g2_buf_2
Xb_a2 a2 s_a vdd_bench 0 sg13g2_buf_2
Xb_a3 a3 s_a vdd_bench 0 sg13g2_buf_2

* SEQUENCER, WRITE DATA LOW
Xseq
+ tclk rst_n en 0 speed a0 a1 a2 a3 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 rpre_n_l wpre_n_l wden_l wwl_en_l rwl_en_l sae_l aq0_l
+ aq1_l aq2_l aq3_l dq0_l dq1_l dq2_l dq3_l dq4_l dq5_l dq6_l dq7_l dq8_l dq9_l dq10_l dq11_l dq12_l
+ dq13_l dq14_l dq15_l rdy vddl 0 sram_seq

* CONTROLS AND ADDRESS UP TO VDD, AS IN THE TOP NETLIST
Xls_RPRE_N rpre_n_l rpre_n_s vddl vdd 0 sram_ls_control
Xbuf_RPRE_N rpre_n rpre_n_s vdd 0 sg13g2_buf_4
Xls_WPRE_N wpre_n_l wpre_n_s vddl vdd 0 sram_ls_control
Xbuf_WPRE_N wpre_n wpre_n_s vdd 0 sg13g2_buf_4
Xls_WDEN wden_l wden_s vddl vdd 0 sram_ls_control
Xbuf_WDEN wden wden_s vdd 0 sg13g2_buf_4
Xls_SAE sae_l sae_s vddl vdd 0 sram_ls_control
Xbuf_SAE sae sae_s vdd 0 sg13g2_buf_8
Xls_WWL_EN wwl_en_l wwl_en_s vddl vdd 0 sram_ls_control
Xbuf_WWL_EN wwl_en wwl_en_s vdd 0 sg13g2_buf_4
Xls_RWL_EN rwl_en_l rwl_en_s vddl vdd 0 sram_ls_control
Xbuf_RWL_EN rwl_en rwl_en_s vdd 0 sg13g2_buf_4
Xls_AQ0 aq0_l aq0 vddl vdd 0 sram_ls
Xls_AQ1 aq1_l aq1 vddl vdd 0 sram_ls
Xls_AQ2 aq2_l aq2 vddl vdd 0 sram_ls
Xls_AQ3 aq3_l aq3 vddl vdd 0 sram_ls

* DECODER WITH THE ARRAY AS LOAD, BIT LINES HELD AT THE PRECHARGE LEVEL
Xdecoder
+ aq0 aq1 aq2 aq3 wwl_en rwl_en wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11
+ wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13
+ rwl14 rwl15 pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3 vdd 0 sram_decoder
Xarray
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdd 0 sram_array
Xwires
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3 rpre_n wpre_n wden sae 0 sram_periphery_wires

* SAE LOAD: SIXTEEN SENSE AMPLIFIERS ON A FIXED SPLIT, EACH LATCH STARTING LOW
Vrbl_high rbl_high 0 {vdd}
Vrbl_low rbl_low 0 {vdd - 0.2}
Xsa0 rbl_high rbl_low sae dout0 vdd 0 sram_sa
Xsa1 rbl_high rbl_low sae dout1 vdd 0 sram_sa
Xsa2 rbl_high rbl_low sae dout2 vdd 0 sram_sa
Xsa3 rbl_high rbl_low sae dout3 vdd 0 sram_sa
Xsa4 rbl_high rbl_low sae dout4 vdd 0 sram_sa
Xsa5 rbl_high rbl_low sae dout5 vdd 0 sram_sa
Xsa6 rbl_high rbl_low sae dout6 vdd 0 sram_sa
Xsa7 rbl_high rbl_low sae dout7 vdd 0 sram_sa
Xsa8 rbl_high rbl_low sae dout8 vdd 0 sram_sa
Xsa9 rbl_high rbl_low sae dout9 vdd 0 sram_sa
Xsa10 rbl_high rbl_low sae dout10 vdd 0 sram_sa
Xsa11 rbl_high rbl_low sae dout11 vdd 0 sram_sa
Xsa12 rbl_high rbl_low sae dout12 vdd 0 sram_sa
Xsa13 rbl_high rbl_low sae dout13 vdd 0 sram_sa
Xsa14 rbl_high rbl_low sae dout14 vdd 0 sram_sa
Xsa15 rbl_high rbl_low sae dout15 vdd 0 sram_sa
.ic v(dout0)=0 v(xsa0.doutb)={vdd} v(dout1)=0 v(xsa1.doutb)={vdd} v(dout2)=0 v(xsa2.doutb)={vdd} v(dout3)=0 v(xsa3.doutb)={vdd}
.ic v(dout4)=0 v(xsa4.doutb)={vdd} v(dout5)=0 v(xsa5.doutb)={vdd} v(dout6)=0 v(xsa6.doutb)={vdd} v(dout7)=0 v(xsa7.doutb)={vdd}
.ic v(dout8)=0 v(xsa8.doutb)={vdd} v(dout9)=0 v(xsa9.doutb)={vdd} v(dout10)=0 v(xsa10.doutb)={vdd} v(dout11)=0 v(xsa11.doutb)={vdd}
.ic v(dout12)=0 v(xsa12.doutb)={vdd} v(dout13)=0 v(xsa13.doutb)={vdd} v(dout14)=0 v(xsa14.doutb)={vdd} v(dout15)=0 v(xsa15.doutb)={vdd}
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

.tran 20p {tstop} 0 20p
.save v(tclk) v(sae) v(rwl15)

* DELAYS
* SAE is launched by the TCLK rise one count after the accepting edge in fast mode and by
* the TCLK fall 2.5 counts after it in slow mode, and RWL_EN by the TCLK fall half a count
* after it. TCLK is taken at 50% of VDDL at the
* macro pin, SAE and RWL15 at 50% of VDD. The array is extracted for capacitance alone and
* the SAE wire is a lumped estimate, so the far end of RWL15 (column 15) and the farthest SA
* input are the nets rwl15 and sae.
* Each edge must rise from 0.3 ns to sae_late or rwl_late after the pin edge that launches it
* (the pin lags the source by about 0.13 ns). An edge launched half a count early is already
* high when the window opens, so the measure fails. The late end leaves room for ss at 0 C,
* and the sequencer's logic bench checks each edge's half count.
* Both edges are found in both modes (the other one half a count later) and the mode picks one.
.meas tran t_launch_rise when v(tclk)={vddl/2} rise=1 from={(e0 + launch - 0.3)*1n} to={(e0 + launch + 0.75)*1n}
.meas tran t_launch_fall when v(tclk)={vddl/2} fall=1 from={(e0 + launch - 0.3)*1n} to={(e0 + launch + 0.75)*1n}
.meas tran t_launch_sae param='speed > 0.5 ? t_launch_rise : t_launch_fall'
.meas tran t_sae when v(sae)={vdd/2} rise=1 from={(e0 + launch + 0.43)*1n} to={(e0 + launch + 0.13 + sae_late)*1n}
.meas tran t_launch_rwl when v(tclk)={vddl/2} fall=1 from={(e0 + 0.2)*1n} to={(e0 + 0.8)*1n}
.meas tran t_rwl when v(rwl15)={vdd/2} rise=1 from={(e0 + 0.93)*1n} to={(e0 + 0.63 + rwl_late)*1n}
.meas tran tclk_to_sae_ns param='(t_sae - t_launch_sae)*1e9'
.meas tran tclk_to_rwl_ns param='(t_rwl - t_launch_rwl)*1e9'
.end
