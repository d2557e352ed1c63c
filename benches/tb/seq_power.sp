* seq_power: sram_seq as kit transistors at tt, fast write and read alternating every 10 counts
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include sram_seq.spice
.param vddl = 1.2
.temp 27
.option method=gear reltol=1e-3

* SUPPLIES
* Bench drivers sit on VDRV, so I(VDDL) is the sequencer's alone.
VDDL vddl 0 {vddl}
VDRV vdrv 0 {vddl}
VSS  vss  0 0

* CLOCK AND RESET
VCLK clk_src 0 PULSE(0 {vddl} 0.975n 50p 50p 450p 1n)
VRST rst_src 0 PWL(0 0 2.3n 0 2.35n {vddl})
XBCLK tclk  clk_src vdrv vss sg13g2_buf_2
XBRST rst_n rst_src vdrv vss sg13g2_buf_2

* REQUESTS
* Accepting edges at 7, 17, ... 97 ns, a write first. EN rises 0.85 ns before its edge and
* falls 0.15 ns after it. WE and D change 0.15 ns after an edge, and D changes before every
* write, so each write loads new data into every DQ bit.
VEN en_src 0 PWL(
+ 0 0 6.15n 0 6.2n {vddl} 7.15n {vddl}
+ 7.2n 0 16.15n 0 16.2n {vddl} 17.15n {vddl}
+ 17.2n 0 26.15n 0 26.2n {vddl} 27.15n {vddl}
+ 27.2n 0 36.15n 0 36.2n {vddl} 37.15n {vddl}
+ 37.2n 0 46.15n 0 46.2n {vddl} 47.15n {vddl}
+ 47.2n 0 56.15n 0 56.2n {vddl} 57.15n {vddl}
+ 57.2n 0 66.15n 0 66.2n {vddl} 67.15n {vddl}
+ 67.2n 0 76.15n 0 76.2n {vddl} 77.15n {vddl}
+ 77.2n 0 86.15n 0 86.2n {vddl} 87.15n {vddl}
+ 87.2n 0 96.15n 0 96.2n {vddl} 97.15n {vddl}
+ 97.2n 0
+ )
VWE we_src 0 PWL(
+ 0 {vddl} 7.15n {vddl} 7.2n 0 17.15n 0
+ 17.2n {vddl} 27.15n {vddl} 27.2n 0 37.15n 0
+ 37.2n {vddl} 47.15n {vddl} 47.2n 0 57.15n 0
+ 57.2n {vddl} 67.15n {vddl} 67.2n 0 77.15n 0
+ 77.2n {vddl} 87.15n {vddl} 87.2n 0
+ )
VDEV d_even 0 PWL(
+ 0 0 17.15n 0 17.2n {vddl} 37.15n {vddl}
+ 37.2n 0 57.15n 0 57.2n {vddl} 77.15n {vddl}
+ 77.2n 0 97.15n 0 97.2n {vddl}
+ )
VDOD d_odd 0 PWL(
+ 0 {vddl} 17.15n {vddl} 17.2n 0 37.15n 0
+ 37.2n {vddl} 57.15n {vddl} 57.2n 0 77.15n 0
+ 77.2n {vddl} 97.15n {vddl} 97.2n 0
+ )
XBEN  en  en_src  vdrv vss sg13g2_buf_2
XBWE  we  we_src  vdrv vss sg13g2_buf_2
XBSP  speed vdrv  vdrv vss sg13g2_buf_2
XBA0  a0  vdrv    vdrv vss sg13g2_buf_2
XBA1  a1  vdrv    vdrv vss sg13g2_buf_2
XBA2  a2  vss     vdrv vss sg13g2_buf_2
XBA3  a3  vss     vdrv vss sg13g2_buf_2
XBD0  d0  d_even  vdrv vss sg13g2_buf_2
XBD1  d1  d_odd   vdrv vss sg13g2_buf_2
XBD2  d2  d_even  vdrv vss sg13g2_buf_2
XBD3  d3  d_odd   vdrv vss sg13g2_buf_2
XBD4  d4  d_even  vdrv vss sg13g2_buf_2
XBD5  d5  d_odd   vdrv vss sg13g2_buf_2
XBD6  d6  d_even  vdrv vss sg13g2_buf_2
XBD7  d7  d_odd   vdrv vss sg13g2_buf_2
XBD8  d8  d_even  vdrv vss sg13g2_buf_2
XBD9  d9  d_odd   vdrv vss sg13g2_buf_2
XBD10 d10 d_even  vdrv vss sg13g2_buf_2
XBD11 d11 d_odd   vdrv vss sg13g2_buf_2
XBD12 d12 d_even  vdrv vss sg13g2_buf_2
XBD13 d13 d_odd   vdrv vss sg13g2_buf_2
XBD14 d14 d_even  vdrv vss sg13g2_buf_2
XBD15 d15 d_odd   vdrv vss sg13g2_buf_2

* SEQUENCER
XSEQ tclk rst_n en we speed a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ rpre_n wpre_n wden wwl_en rwl_en sae aq0 aq1 aq2 aq3
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ rdy vddl vss sram_seq

* LOADS
* 5 fF on every output for its level shifter
CRPR rpre_n 0 5f
CWPR wpre_n 0 5f
CWDN wden   0 5f
CWWL wwl_en 0 5f
CRWL rwl_en 0 5f
CSAE sae    0 5f
CRDY rdy    0 5f
CA0 aq0 0 5f
CA1 aq1 0 5f
CA2 aq2 0 5f
CA3 aq3 0 5f
CD0 dq0 0 5f
CD1 dq1 0 5f
CD2 dq2 0 5f
CD3 dq3 0 5f
CD4 dq4 0 5f
CD5 dq5 0 5f
CD6 dq6 0 5f
CD7 dq7 0 5f
CD8 dq8 0 5f
CD9 dq9 0 5f
CD10 dq10 0 5f
CD11 dq11 0 5f
CD12 dq12 0 5f
CD13 dq13 0 5f
CD14 dq14 0 5f
CD15 dq15 0 5f

.tran 10p 108n
.save tclk en we rpre_n wpre_n wden wwl_en rwl_en sae rdy dq0 i(VDDL)

* CURRENT
* Mean over the eight accesses from the third on, each window opening 0.9 ns before its
* accepting edge. The gap is the first idle stretch after the first write.
.meas tran i_vddl_mean avg i(VDDL) from=26.1n to=106.1n
.meas tran i_vddl_gap  avg i(VDDL) from=12.6n to=16n
.meas tran i_seq_ma    param='-i_vddl_mean*1e3'
.meas tran i_gap_ua    param='-i_vddl_gap*1e6'
.meas tran rdy_rises   when v(rdy)=0.6 rise=10
.meas tran sae_rises   when v(sae)=0.6 rise=5
.meas tran wwl_rises   when v(wwl_en)=0.6 rise=5

.end
