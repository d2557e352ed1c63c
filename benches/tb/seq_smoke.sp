* seq_smoke: sram_seq as kit transistors at tt, one fast read then one fast write
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include sram_seq.spice
.param vddl = 1.2
.temp 27
.option method=gear reltol=1e-4

* SUPPLIES
VDDL vddl 0 {vddl}
VDRV vdrv 0 {vddl}
VSS  vss  0 0

* DRIVERS
* Bench edges pass through kit buffers on their own copy of VDDL, so I(VDDL) is the sequencer's alone.
* Requests change 0.2 ns after a TCLK rise. The read is taken at 6.5 ns and the write at 9.5 ns.
VCLK clk_src 0 PULSE(0 {vddl} 0.5n 30p 30p 470p 1n)
VRST rst_src 0 PWL(0 0 3.2n 0 3.23n {vddl})
VEN  en_src  0 PWL(0 0 3.2n 0 3.23n {vddl} 10.2n {vddl} 10.23n 0)
VWE  we_src  0 PWL(0 0 7.7n 0 7.73n {vddl})
XBCLK tclk  clk_src vdrv vss sg13g2_buf_2
XBRST rst_n rst_src vdrv vss sg13g2_buf_2
XBEN  en    en_src  vdrv vss sg13g2_buf_2
XBWE  we    we_src  vdrv vss sg13g2_buf_2

* SEQUENCER
XSEQ tclk rst_n en we vddl
+ vddl vss vddl vss
+ vss vddl vss vddl vss vddl vss vddl vss vddl vss vddl vss vddl vss vddl
+ rpre_n wpre_n wden wwl_en rwl_en sae aq0 aq1 aq2 aq3
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ rdy vddl vss sram_seq

* LOADS
CRPR rpre_n 0 5f
CWPR wpre_n 0 5f
CWDN wden 0 5f
CWWL wwl_en 0 5f
CRWL rwl_en 0 5f
CSAE sae 0 5f
CRDY rdy 0 5f

.tran 5p 20n
.save tclk rst_n en we rpre_n wpre_n wden wwl_en rwl_en sae rdy aq0 dq1 i(VDDL)

* EDGE TIMES (50 % of VDDL)
.meas tran rdy_up     when v(rdy)=0.6    rise=1
.meas tran rpre_up    when v(rpre_n)=0.6 rise=1
.meas tran rwl_up     when v(rwl_en)=0.6 rise=1
.meas tran rwl_down   when v(rwl_en)=0.6 fall=1
.meas tran sae_up     when v(sae)=0.6    rise=1
.meas tran sae_down   when v(sae)=0.6    fall=1
.meas tran rpre_down  when v(rpre_n)=0.6 fall=1
.meas tran rdy_back1  when v(rdy)=0.6    rise=2
.meas tran wpre_up    when v(wpre_n)=0.6 rise=1
.meas tran wden_up    when v(wden)=0.6   rise=1
.meas tran wwl_up     when v(wwl_en)=0.6 rise=1
.meas tran wwl_down   when v(wwl_en)=0.6 fall=1
.meas tran wden_down  when v(wden)=0.6   fall=1
.meas tran wpre_down  when v(wpre_n)=0.6 fall=1
.meas tran rdy_back2  when v(rdy)=0.6    rise=3
.meas tran dq1_up     when v(dq1)=0.6    rise=1
.meas tran i_access   avg i(VDDL) from=6.5n to=12.5n
.meas tran i_idle     avg i(VDDL) from=14n to=20n
.meas tran tclk_edge  when v(tclk)=0.6   rise=8

.end
