* seq_hold: sram_seq as kit transistors at ss, 0 C, VDDL 1.08 V, pins switching just after the accepting edge
.lib cornerMOSlv.lib mos_ss
.include sg13g2_stdcell.spice
.include sram_seq.spice
.param vddl = 1.08
.param lag = 0.115n
.temp 0
.option method=gear reltol=1e-3

* SUPPLIES
VDDL vddl 0 {vddl}
VDRV vdrv 0 {vddl}
VSS  vss  0 0

* CLOCK AND RESET
VCLK clk_src 0 PULSE(0 {vddl} 0.975n 50p 50p 450p 1n)
VRST rst_src 0 PWL(0 0 2.3n 0 2.35n {vddl})
XBCLK tclk  clk_src vdrv vss sg13g2_buf_2
XBRST rst_n rst_src vdrv vss sg13g2_buf_2

* REQUESTS
* Requests are taken at 6, 13 and 20 ns: fast write, slow read, fast write. Every
* request pin switches at the source lag after the accepting edge, which puts the pins
* 0.14 to 0.15 ns after TCLK at the sequencer (lag_* below). They switch to the opposite
* kind and address and, on writes, the opposite data. EN also rises lag after the
* idle edge at 12 ns, which must not take it.
VEN en_src 0 PWL(0 0 4.2n 0 4.25n {vddl} {6n+lag} {vddl} {6.05n+lag} 0
+ {12n+lag} 0 {12.05n+lag} {vddl} {13n+lag} {vddl} {13.05n+lag} 0
+ {19n+lag} 0 {19.05n+lag} {vddl} {20n+lag} {vddl} {20.05n+lag} 0)
VWE we_src 0 PWL(0 {vddl} {6n+lag} {vddl} {6.05n+lag} 0 {13n+lag} 0 {13.05n+lag} {vddl}
+ {20n+lag} {vddl} {20.05n+lag} 0)
VSP sp_src 0 PWL(0 {vddl} {6n+lag} {vddl} {6.05n+lag} 0 {13n+lag} 0 {13.05n+lag} {vddl}
+ {20n+lag} {vddl} {20.05n+lag} 0)
VAE a_even 0 PWL(0 {vddl} {6n+lag} {vddl} {6.05n+lag} 0 {13n+lag} 0 {13.05n+lag} {vddl}
+ {20n+lag} {vddl} {20.05n+lag} 0)
VAO a_odd 0 PWL(0 0 {6n+lag} 0 {6.05n+lag} {vddl} {13n+lag} {vddl} {13.05n+lag} 0
+ {20n+lag} 0 {20.05n+lag} {vddl})
VDE d_even 0 PWL(0 {vddl} {6n+lag} {vddl} {6.05n+lag} 0 {20n+lag} 0 {20.05n+lag} {vddl})
VDO d_odd 0 PWL(0 0 {6n+lag} 0 {6.05n+lag} {vddl} {20n+lag} {vddl} {20.05n+lag} 0)
XBEN  en    en_src vdrv vss sg13g2_buf_2
XBWE  we    we_src vdrv vss sg13g2_buf_2
XBSP  speed sp_src vdrv vss sg13g2_buf_2
XBA0  a0  a_even vdrv vss sg13g2_buf_2
XBA1  a1  a_odd  vdrv vss sg13g2_buf_2
XBA2  a2  a_even vdrv vss sg13g2_buf_2
XBA3  a3  a_odd  vdrv vss sg13g2_buf_2
XBD0  d0  d_even vdrv vss sg13g2_buf_2
XBD1  d1  d_odd  vdrv vss sg13g2_buf_2
XBD2  d2  d_even vdrv vss sg13g2_buf_2
XBD3  d3  d_odd  vdrv vss sg13g2_buf_2
XBD4  d4  d_even vdrv vss sg13g2_buf_2
XBD5  d5  d_odd  vdrv vss sg13g2_buf_2
XBD6  d6  d_even vdrv vss sg13g2_buf_2
XBD7  d7  d_odd  vdrv vss sg13g2_buf_2
XBD8  d8  d_even vdrv vss sg13g2_buf_2
XBD9  d9  d_odd  vdrv vss sg13g2_buf_2
XBD10 d10 d_even vdrv vss sg13g2_buf_2
XBD11 d11 d_odd  vdrv vss sg13g2_buf_2
XBD12 d12 d_even vdrv vss sg13g2_buf_2
XBD13 d13 d_odd  vdrv vss sg13g2_buf_2
XBD14 d14 d_even vdrv vss sg13g2_buf_2
XBD15 d15 d_odd  vdrv vss sg13g2_buf_2

* SEQUENCER
XSEQ tclk rst_n en we speed a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ rpre_n wpre_n wden wwl_en rwl_en sae aq0 aq1 aq2 aq3
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ rdy vddl vss sram_seq

* LOADS
CRPR rpre_n 0 5f
CWPR wpre_n 0 5f
CWDN wden   0 5f
CWWL wwl_en 0 5f
CRWL rwl_en 0 5f
CSAE sae    0 5f
CRDY rdy    0 5f
CA0 aq0 0 5f
CA1 aq1 0 5f
CD0 dq0 0 5f
CD1 dq1 0 5f

.tran 10p 25.5n
.save tclk en we speed a0 d0 rpre_n wpre_n wden wwl_en rwl_en sae rdy aq0 aq1 dq0 dq1 dq14 dq15

* PIN LAG AFTER THE TCLK 50 % POINT
.meas tran clk_6   when v(tclk)=0.54 rise=6
.meas tran en_6    when v(en)=0.54   fall=1
.meas tran we_6    when v(we)=0.54   fall=1
.meas tran a0_6    when v(a0)=0.54   fall=1
.meas tran d0_6    when v(d0)=0.54   fall=1
.meas tran lag_en  param='en_6 - clk_6'
.meas tran lag_we  param='we_6 - clk_6'
.meas tran lag_a0  param='a0_6 - clk_6'
.meas tran lag_d0  param='d0_6 - clk_6'
.meas tran clk_12  when v(tclk)=0.54 rise=12
.meas tran en_12   when v(en)=0.54   rise=2
.meas tran lag_en_12 param='en_12 - clk_12'

* ACCEPTING EDGES (RPRE_N or WPRE_N rise) AND ACCESS KINDS
.meas tran wpre_up1 when v(wpre_n)=0.54 rise=1
.meas tran rpre_up1 when v(rpre_n)=0.54 rise=1
.meas tran wpre_up2 when v(wpre_n)=0.54 rise=2
.meas tran wwl_up1  when v(wwl_en)=0.54 rise=1
.meas tran wwl_up2  when v(wwl_en)=0.54 rise=2
.meas tran rwl_up1  when v(rwl_en)=0.54 rise=1
.meas tran sae_up1  when v(sae)=0.54    rise=1
.meas tran rdy_up2  when v(rdy)=0.54    rise=2
.meas tran rdy_up3  when v(rdy)=0.54    rise=3
.meas tran rdy_up4  when v(rdy)=0.54    rise=4
.meas tran rwl_high max v(rwl_en) from=19.5n to=25.5n
.meas tran wwl_high max v(wwl_en) from=12.5n to=19.5n

* CAPTURED VALUES: 1 0 1 0 after the first write, 0 1 1 0 after the read, 1 0 0 1 after the last write (aq0 aq1 dq0 dq1)
.meas tran aq0_w1 find v(aq0) at=12.5n
.meas tran aq1_w1 find v(aq1) at=12.5n
.meas tran dq0_w1 find v(dq0) at=12.5n
.meas tran dq1_w1 find v(dq1) at=12.5n
.meas tran aq0_r2 find v(aq0) at=19.5n
.meas tran aq1_r2 find v(aq1) at=19.5n
.meas tran dq0_r2 find v(dq0) at=19.5n
.meas tran dq1_r2 find v(dq1) at=19.5n
.meas tran aq0_w3 find v(aq0) at=25.4n
.meas tran aq1_w3 find v(aq1) at=25.4n
.meas tran dq0_w3 find v(dq0) at=25.4n
.meas tran dq1_w3 find v(dq1) at=25.4n

.end
