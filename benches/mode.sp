sram16x16 mode change: written in fast mode, VDD ramped down with TCLK stopped, read slow, ramped up, read fast
* written by benches/gen_decks.py, do not edit

.param vslow=0.9 ramp=10n
.csparam vdd={vdd} vddl={vddl}
.option klu method=trap reltol=1e-3 trtol=20

.include $ROOT/cells/sram_array.spice
.include $ROOT/cells/sram16x16.spice
.include $ROOT/build/seq/sram_seq.spice

* SUPPLIES
* VDD leaves the fast range only with TCLK stopped and RDY = 1, after SPEED = 0 was taken.
VDD vdd_macro 0 pwl(0 {vdd} {57.75n} {vdd} {57.75n+ramp} {vslow}
+ {169.75n} {vslow} {169.75n+ramp} {vdd})
VDDL vddl_macro 0 {vddl}
VBENCH vdd_bench 0 {vddl}

* MACRO
Xmacro tclk rst_n en we speed a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ rdy vdd_macro vddl_macro 0 sram16x16

* CLOCK, STOPPED LOW AROUND EACH RAMP, AND RESET THROUGH KIT BUFFERS
* The gate switches at the sine's minimum, so the clock stops and starts with whole periods.
Vgate gate 0 pwl(0 1 {55.75n} 1 {55.75n+50p} 0 {69.75n} 0 {69.75n+50p} 1
+ {167.75n} 1 {167.75n+50p} 0 {181.75n} 0 {181.75n+50p} 1)
Btclk s_tclk 0 v = v(gate) * {vddl/2} * (1 + sin(6.283185307e9*time))
Vrst_n s_rst_n 0 pwl(0 0 2.3n 0 2.35n {vddl})
Xb_tclk tclk s_tclk vdd_bench 0 sg13g2_buf_2
Xb_rst_n rst_n s_rst_n vdd_bench 0 sg13g2_buf_2

* REQUESTS THROUGH KIT BUFFERS
Ven s_en 0 pwl(
+ 0 {0*vddl} {5.25n} {0*vddl} {5.25n+50p} {1*vddl} {6.25n} {1*vddl}
+ {6.25n+50p} {0*vddl} {8.25n} {0*vddl} {8.25n+50p} {1*vddl} {9.25n} {1*vddl}
+ {9.25n+50p} {0*vddl} {11.25n} {0*vddl} {11.25n+50p} {1*vddl} {12.25n} {1*vddl}
+ {12.25n+50p} {0*vddl} {14.25n} {0*vddl} {14.25n+50p} {1*vddl} {15.25n} {1*vddl}
+ {15.25n+50p} {0*vddl} {17.25n} {0*vddl} {17.25n+50p} {1*vddl} {18.25n} {1*vddl}
+ {18.25n+50p} {0*vddl} {20.25n} {0*vddl} {20.25n+50p} {1*vddl} {21.25n} {1*vddl}
+ {21.25n+50p} {0*vddl} {23.25n} {0*vddl} {23.25n+50p} {1*vddl} {24.25n} {1*vddl}
+ {24.25n+50p} {0*vddl} {26.25n} {0*vddl} {26.25n+50p} {1*vddl} {27.25n} {1*vddl}
+ {27.25n+50p} {0*vddl} {29.25n} {0*vddl} {29.25n+50p} {1*vddl} {30.25n} {1*vddl}
+ {30.25n+50p} {0*vddl} {32.25n} {0*vddl} {32.25n+50p} {1*vddl} {33.25n} {1*vddl}
+ {33.25n+50p} {0*vddl} {35.25n} {0*vddl} {35.25n+50p} {1*vddl} {36.25n} {1*vddl}
+ {36.25n+50p} {0*vddl} {38.25n} {0*vddl} {38.25n+50p} {1*vddl} {39.25n} {1*vddl}
+ {39.25n+50p} {0*vddl} {41.25n} {0*vddl} {41.25n+50p} {1*vddl} {42.25n} {1*vddl}
+ {42.25n+50p} {0*vddl} {44.25n} {0*vddl} {44.25n+50p} {1*vddl} {45.25n} {1*vddl}
+ {45.25n+50p} {0*vddl} {47.25n} {0*vddl} {47.25n+50p} {1*vddl} {48.25n} {1*vddl}
+ {48.25n+50p} {0*vddl} {50.25n} {0*vddl} {50.25n+50p} {1*vddl} {51.25n} {1*vddl}
+ {51.25n+50p} {0*vddl} {70.25n} {0*vddl} {70.25n+50p} {1*vddl} {71.25n} {1*vddl}
+ {71.25n+50p} {0*vddl} {76.25n} {0*vddl} {76.25n+50p} {1*vddl} {77.25n} {1*vddl}
+ {77.25n+50p} {0*vddl} {82.25n} {0*vddl} {82.25n+50p} {1*vddl} {83.25n} {1*vddl}
+ {83.25n+50p} {0*vddl} {88.25n} {0*vddl} {88.25n+50p} {1*vddl} {89.25n} {1*vddl}
+ {89.25n+50p} {0*vddl} {94.25n} {0*vddl} {94.25n+50p} {1*vddl} {95.25n} {1*vddl}
+ {95.25n+50p} {0*vddl} {100.25n} {0*vddl} {100.25n+50p} {1*vddl} {101.25n} {1*vddl}
+ {101.25n+50p} {0*vddl} {106.25n} {0*vddl} {106.25n+50p} {1*vddl} {107.25n} {1*vddl}
+ {107.25n+50p} {0*vddl} {112.25n} {0*vddl} {112.25n+50p} {1*vddl} {113.25n} {1*vddl}
+ {113.25n+50p} {0*vddl} {118.25n} {0*vddl} {118.25n+50p} {1*vddl} {119.25n} {1*vddl}
+ {119.25n+50p} {0*vddl} {124.25n} {0*vddl} {124.25n+50p} {1*vddl} {125.25n} {1*vddl}
+ {125.25n+50p} {0*vddl} {130.25n} {0*vddl} {130.25n+50p} {1*vddl} {131.25n} {1*vddl}
+ {131.25n+50p} {0*vddl} {136.25n} {0*vddl} {136.25n+50p} {1*vddl} {137.25n} {1*vddl}
+ {137.25n+50p} {0*vddl} {142.25n} {0*vddl} {142.25n+50p} {1*vddl} {143.25n} {1*vddl}
+ {143.25n+50p} {0*vddl} {148.25n} {0*vddl} {148.25n+50p} {1*vddl} {149.25n} {1*vddl}
+ {149.25n+50p} {0*vddl} {154.25n} {0*vddl} {154.25n+50p} {1*vddl} {155.25n} {1*vddl}
+ {155.25n+50p} {0*vddl} {160.25n} {0*vddl} {160.25n+50p} {1*vddl} {161.25n} {1*vddl}
+ {161.25n+50p} {0*vddl} {182.25n} {0*vddl} {182.25n+50p} {1*vddl} {183.25n} {1*vddl}
+ {183.25n+50p} {0*vddl} {185.25n} {0*vddl} {185.25n+50p} {1*vddl} {186.25n} {1*vddl}
+ {186.25n+50p} {0*vddl} {188.25n} {0*vddl} {188.25n+50p} {1*vddl} {189.25n} {1*vddl}
+ {189.25n+50p} {0*vddl} {191.25n} {0*vddl} {191.25n+50p} {1*vddl} {192.25n} {1*vddl}
+ {192.25n+50p} {0*vddl} {194.25n} {0*vddl} {194.25n+50p} {1*vddl} {195.25n} {1*vddl}
+ {195.25n+50p} {0*vddl} {197.25n} {0*vddl} {197.25n+50p} {1*vddl} {198.25n} {1*vddl}
+ {198.25n+50p} {0*vddl} {200.25n} {0*vddl} {200.25n+50p} {1*vddl} {201.25n} {1*vddl}
+ {201.25n+50p} {0*vddl} {203.25n} {0*vddl} {203.25n+50p} {1*vddl} {204.25n} {1*vddl}
+ {204.25n+50p} {0*vddl} {206.25n} {0*vddl} {206.25n+50p} {1*vddl} {207.25n} {1*vddl}
+ {207.25n+50p} {0*vddl} {209.25n} {0*vddl} {209.25n+50p} {1*vddl} {210.25n} {1*vddl}
+ {210.25n+50p} {0*vddl} {212.25n} {0*vddl} {212.25n+50p} {1*vddl} {213.25n} {1*vddl}
+ {213.25n+50p} {0*vddl} {215.25n} {0*vddl} {215.25n+50p} {1*vddl} {216.25n} {1*vddl}
+ {216.25n+50p} {0*vddl} {218.25n} {0*vddl} {218.25n+50p} {1*vddl} {219.25n} {1*vddl}
+ {219.25n+50p} {0*vddl} {221.25n} {0*vddl} {221.25n+50p} {1*vddl} {222.25n} {1*vddl}
+ {222.25n+50p} {0*vddl} {224.25n} {0*vddl} {224.25n+50p} {1*vddl} {225.25n} {1*vddl}
+ {225.25n+50p} {0*vddl} {227.25n} {0*vddl} {227.25n+50p} {1*vddl} {228.25n} {1*vddl}
+ {228.25n+50p} {0*vddl}
+ )
Xb_en en s_en vdd_bench 0 sg13g2_buf_2
Vwe s_we 0 pwl(
+ 0 {1*vddl} {51.25n} {1*vddl} {51.25n+50p} {0*vddl}
+ )
Xb_we we s_we vdd_bench 0 sg13g2_buf_2
Vspeed s_speed 0 pwl(
+ 0 {1*vddl} {48.25n} {1*vddl} {48.25n+50p} {0*vddl} {179.75n} {0*vddl}
+ {179.75n+50p} {1*vddl}
+ )
Xb_speed speed s_speed vdd_bench 0 sg13g2_buf_2
Va0 s_a0 0 pwl(
+ 0 {0*vddl} {6.25n} {0*vddl} {6.25n+50p} {1*vddl} {9.25n} {1*vddl}
+ {9.25n+50p} {0*vddl} {12.25n} {0*vddl} {12.25n+50p} {1*vddl} {15.25n} {1*vddl}
+ {15.25n+50p} {0*vddl} {18.25n} {0*vddl} {18.25n+50p} {1*vddl} {21.25n} {1*vddl}
+ {21.25n+50p} {0*vddl} {24.25n} {0*vddl} {24.25n+50p} {1*vddl} {27.25n} {1*vddl}
+ {27.25n+50p} {0*vddl} {30.25n} {0*vddl} {30.25n+50p} {1*vddl} {33.25n} {1*vddl}
+ {33.25n+50p} {0*vddl} {36.25n} {0*vddl} {36.25n+50p} {1*vddl} {39.25n} {1*vddl}
+ {39.25n+50p} {0*vddl} {42.25n} {0*vddl} {42.25n+50p} {1*vddl} {45.25n} {1*vddl}
+ {45.25n+50p} {0*vddl} {48.25n} {0*vddl} {48.25n+50p} {1*vddl} {51.25n} {1*vddl}
+ {51.25n+50p} {0*vddl} {71.25n} {0*vddl} {71.25n+50p} {1*vddl} {77.25n} {1*vddl}
+ {77.25n+50p} {0*vddl} {83.25n} {0*vddl} {83.25n+50p} {1*vddl} {89.25n} {1*vddl}
+ {89.25n+50p} {0*vddl} {95.25n} {0*vddl} {95.25n+50p} {1*vddl} {101.25n} {1*vddl}
+ {101.25n+50p} {0*vddl} {107.25n} {0*vddl} {107.25n+50p} {1*vddl} {113.25n} {1*vddl}
+ {113.25n+50p} {0*vddl} {119.25n} {0*vddl} {119.25n+50p} {1*vddl} {125.25n} {1*vddl}
+ {125.25n+50p} {0*vddl} {131.25n} {0*vddl} {131.25n+50p} {1*vddl} {137.25n} {1*vddl}
+ {137.25n+50p} {0*vddl} {143.25n} {0*vddl} {143.25n+50p} {1*vddl} {149.25n} {1*vddl}
+ {149.25n+50p} {0*vddl} {155.25n} {0*vddl} {155.25n+50p} {1*vddl} {161.25n} {1*vddl}
+ {161.25n+50p} {0*vddl} {183.25n} {0*vddl} {183.25n+50p} {1*vddl} {186.25n} {1*vddl}
+ {186.25n+50p} {0*vddl} {189.25n} {0*vddl} {189.25n+50p} {1*vddl} {192.25n} {1*vddl}
+ {192.25n+50p} {0*vddl} {195.25n} {0*vddl} {195.25n+50p} {1*vddl} {198.25n} {1*vddl}
+ {198.25n+50p} {0*vddl} {201.25n} {0*vddl} {201.25n+50p} {1*vddl} {204.25n} {1*vddl}
+ {204.25n+50p} {0*vddl} {207.25n} {0*vddl} {207.25n+50p} {1*vddl} {210.25n} {1*vddl}
+ {210.25n+50p} {0*vddl} {213.25n} {0*vddl} {213.25n+50p} {1*vddl} {216.25n} {1*vddl}
+ {216.25n+50p} {0*vddl} {219.25n} {0*vddl} {219.25n+50p} {1*vddl} {222.25n} {1*vddl}
+ {222.25n+50p} {0*vddl} {225.25n} {0*vddl} {225.25n+50p} {1*vddl}
+ )
Xb_a0 a0 s_a0 vdd_bench 0 sg13g2_buf_2
Va1 s_a1 0 pwl(
+ 0 {0*vddl} {9.25n} {0*vddl} {9.25n+50p} {1*vddl} {15.25n} {1*vddl}
+ {15.25n+50p} {0*vddl} {21.25n} {0*vddl} {21.25n+50p} {1*vddl} {27.25n} {1*vddl}
+ {27.25n+50p} {0*vddl} {33.25n} {0*vddl} {33.25n+50p} {1*vddl} {39.25n} {1*vddl}
+ {39.25n+50p} {0*vddl} {45.25n} {0*vddl} {45.25n+50p} {1*vddl} {51.25n} {1*vddl}
+ {51.25n+50p} {0*vddl} {77.25n} {0*vddl} {77.25n+50p} {1*vddl} {89.25n} {1*vddl}
+ {89.25n+50p} {0*vddl} {101.25n} {0*vddl} {101.25n+50p} {1*vddl} {113.25n} {1*vddl}
+ {113.25n+50p} {0*vddl} {125.25n} {0*vddl} {125.25n+50p} {1*vddl} {137.25n} {1*vddl}
+ {137.25n+50p} {0*vddl} {149.25n} {0*vddl} {149.25n+50p} {1*vddl} {161.25n} {1*vddl}
+ {161.25n+50p} {0*vddl} {186.25n} {0*vddl} {186.25n+50p} {1*vddl} {192.25n} {1*vddl}
+ {192.25n+50p} {0*vddl} {198.25n} {0*vddl} {198.25n+50p} {1*vddl} {204.25n} {1*vddl}
+ {204.25n+50p} {0*vddl} {210.25n} {0*vddl} {210.25n+50p} {1*vddl} {216.25n} {1*vddl}
+ {216.25n+50p} {0*vddl} {222.25n} {0*vddl} {222.25n+50p} {1*vddl}
+ )
Xb_a1 a1 s_a1 vdd_bench 0 sg13g2_buf_2
Va2 s_a2 0 pwl(
+ 0 {0*vddl} {15.25n} {0*vddl} {15.25n+50p} {1*vddl} {27.25n} {1*vddl}
+ {27.25n+50p} {0*vddl} {39.25n} {0*vddl} {39.25n+50p} {1*vddl} {51.25n} {1*vddl}
+ {51.25n+50p} {0*vddl} {89.25n} {0*vddl} {89.25n+50p} {1*vddl} {113.25n} {1*vddl}
+ {113.25n+50p} {0*vddl} {137.25n} {0*vddl} {137.25n+50p} {1*vddl} {161.25n} {1*vddl}
+ {161.25n+50p} {0*vddl} {192.25n} {0*vddl} {192.25n+50p} {1*vddl} {204.25n} {1*vddl}
+ {204.25n+50p} {0*vddl} {216.25n} {0*vddl} {216.25n+50p} {1*vddl}
+ )
Xb_a2 a2 s_a2 vdd_bench 0 sg13g2_buf_2
Va3 s_a3 0 pwl(
+ 0 {0*vddl} {27.25n} {0*vddl} {27.25n+50p} {1*vddl} {51.25n} {1*vddl}
+ {51.25n+50p} {0*vddl} {113.25n} {0*vddl} {113.25n+50p} {1*vddl} {161.25n} {1*vddl}
+ {161.25n+50p} {0*vddl} {204.25n} {0*vddl} {204.25n+50p} {1*vddl}
+ )
Xb_a3 a3 s_a3 vdd_bench 0 sg13g2_buf_2
Vd0 s_d0 0 pwl(
+ 0 {0*vddl} {6.25n} {0*vddl} {6.25n+50p} {1*vddl} {9.25n} {1*vddl}
+ {9.25n+50p} {0*vddl} {12.25n} {0*vddl} {12.25n+50p} {1*vddl} {15.25n} {1*vddl}
+ {15.25n+50p} {0*vddl} {18.25n} {0*vddl} {18.25n+50p} {1*vddl} {21.25n} {1*vddl}
+ {21.25n+50p} {0*vddl} {24.25n} {0*vddl} {24.25n+50p} {1*vddl} {27.25n} {1*vddl}
+ {27.25n+50p} {0*vddl} {30.25n} {0*vddl} {30.25n+50p} {1*vddl} {33.25n} {1*vddl}
+ {33.25n+50p} {0*vddl} {36.25n} {0*vddl} {36.25n+50p} {1*vddl} {39.25n} {1*vddl}
+ {39.25n+50p} {0*vddl} {42.25n} {0*vddl} {42.25n+50p} {1*vddl} {45.25n} {1*vddl}
+ {45.25n+50p} {0*vddl} {48.25n} {0*vddl} {48.25n+50p} {1*vddl}
+ )
Xb_d0 d0 s_d0 vdd_bench 0 sg13g2_buf_2
Vd1 s_d1 0 pwl(
+ 0 {1*vddl} {6.25n} {1*vddl} {6.25n+50p} {0*vddl} {9.25n} {0*vddl}
+ {9.25n+50p} {1*vddl} {12.25n} {1*vddl} {12.25n+50p} {0*vddl} {15.25n} {0*vddl}
+ {15.25n+50p} {1*vddl} {18.25n} {1*vddl} {18.25n+50p} {0*vddl} {21.25n} {0*vddl}
+ {21.25n+50p} {1*vddl} {24.25n} {1*vddl} {24.25n+50p} {0*vddl} {27.25n} {0*vddl}
+ {27.25n+50p} {1*vddl} {30.25n} {1*vddl} {30.25n+50p} {0*vddl} {33.25n} {0*vddl}
+ {33.25n+50p} {1*vddl} {36.25n} {1*vddl} {36.25n+50p} {0*vddl} {39.25n} {0*vddl}
+ {39.25n+50p} {1*vddl} {42.25n} {1*vddl} {42.25n+50p} {0*vddl} {45.25n} {0*vddl}
+ {45.25n+50p} {1*vddl} {48.25n} {1*vddl} {48.25n+50p} {0*vddl}
+ )
Xb_d1 d1 s_d1 vdd_bench 0 sg13g2_buf_2
Vd2 s_d2 0 pwl(
+ 0 {0*vddl} {6.25n} {0*vddl} {6.25n+50p} {1*vddl} {9.25n} {1*vddl}
+ {9.25n+50p} {0*vddl} {12.25n} {0*vddl} {12.25n+50p} {1*vddl} {15.25n} {1*vddl}
+ {15.25n+50p} {0*vddl} {18.25n} {0*vddl} {18.25n+50p} {1*vddl} {21.25n} {1*vddl}
+ {21.25n+50p} {0*vddl} {24.25n} {0*vddl} {24.25n+50p} {1*vddl} {27.25n} {1*vddl}
+ {27.25n+50p} {0*vddl} {30.25n} {0*vddl} {30.25n+50p} {1*vddl} {33.25n} {1*vddl}
+ {33.25n+50p} {0*vddl} {36.25n} {0*vddl} {36.25n+50p} {1*vddl} {39.25n} {1*vddl}
+ {39.25n+50p} {0*vddl} {42.25n} {0*vddl} {42.25n+50p} {1*vddl} {45.25n} {1*vddl}
+ {45.25n+50p} {0*vddl} {48.25n} {0*vddl} {48.25n+50p} {1*vddl}
+ )
Xb_d2 d2 s_d2 vdd_bench 0 sg13g2_buf_2
Vd3 s_d3 0 pwl(
+ 0 {1*vddl} {6.25n} {1*vddl} {6.25n+50p} {0*vddl} {9.25n} {0*vddl}
+ {9.25n+50p} {1*vddl} {12.25n} {1*vddl} {12.25n+50p} {0*vddl} {15.25n} {0*vddl}
+ {15.25n+50p} {1*vddl} {18.25n} {1*vddl} {18.25n+50p} {0*vddl} {21.25n} {0*vddl}
+ {21.25n+50p} {1*vddl} {24.25n} {1*vddl} {24.25n+50p} {0*vddl} {27.25n} {0*vddl}
+ {27.25n+50p} {1*vddl} {30.25n} {1*vddl} {30.25n+50p} {0*vddl} {33.25n} {0*vddl}
+ {33.25n+50p} {1*vddl} {36.25n} {1*vddl} {36.25n+50p} {0*vddl} {39.25n} {0*vddl}
+ {39.25n+50p} {1*vddl} {42.25n} {1*vddl} {42.25n+50p} {0*vddl} {45.25n} {0*vddl}
+ {45.25n+50p} {1*vddl} {48.25n} {1*vddl} {48.25n+50p} {0*vddl}
+ )
Xb_d3 d3 s_d3 vdd_bench 0 sg13g2_buf_2
Vd4 s_d4 0 pwl(
+ 0 {0*vddl} {6.25n} {0*vddl} {6.25n+50p} {1*vddl} {9.25n} {1*vddl}
+ {9.25n+50p} {0*vddl} {12.25n} {0*vddl} {12.25n+50p} {1*vddl} {15.25n} {1*vddl}
+ {15.25n+50p} {0*vddl} {18.25n} {0*vddl} {18.25n+50p} {1*vddl} {21.25n} {1*vddl}
+ {21.25n+50p} {0*vddl} {24.25n} {0*vddl} {24.25n+50p} {1*vddl} {27.25n} {1*vddl}
+ {27.25n+50p} {0*vddl} {30.25n} {0*vddl} {30.25n+50p} {1*vddl} {33.25n} {1*vddl}
+ {33.25n+50p} {0*vddl} {36.25n} {0*vddl} {36.25n+50p} {1*vddl} {39.25n} {1*vddl}
+ {39.25n+50p} {0*vddl} {42.25n} {0*vddl} {42.25n+50p} {1*vddl} {45.25n} {1*vddl}
+ {45.25n+50p} {0*vddl} {48.25n} {0*vddl} {48.25n+50p} {1*vddl}
+ )
Xb_d4 d4 s_d4 vdd_bench 0 sg13g2_buf_2
Vd5 s_d5 0 pwl(
+ 0 {1*vddl} {6.25n} {1*vddl} {6.25n+50p} {0*vddl} {9.25n} {0*vddl}
+ {9.25n+50p} {1*vddl} {12.25n} {1*vddl} {12.25n+50p} {0*vddl} {15.25n} {0*vddl}
+ {15.25n+50p} {1*vddl} {18.25n} {1*vddl} {18.25n+50p} {0*vddl} {21.25n} {0*vddl}
+ {21.25n+50p} {1*vddl} {24.25n} {1*vddl} {24.25n+50p} {0*vddl} {27.25n} {0*vddl}
+ {27.25n+50p} {1*vddl} {30.25n} {1*vddl} {30.25n+50p} {0*vddl} {33.25n} {0*vddl}
+ {33.25n+50p} {1*vddl} {36.25n} {1*vddl} {36.25n+50p} {0*vddl} {39.25n} {0*vddl}
+ {39.25n+50p} {1*vddl} {42.25n} {1*vddl} {42.25n+50p} {0*vddl} {45.25n} {0*vddl}
+ {45.25n+50p} {1*vddl} {48.25n} {1*vddl} {48.25n+50p} {0*vddl}
+ )
Xb_d5 d5 s_d5 vdd_bench 0 sg13g2_buf_2
Vd6 s_d6 0 pwl(
+ 0 {0*vddl} {6.25n} {0*vddl} {6.25n+50p} {1*vddl} {9.25n} {1*vddl}
+ {9.25n+50p} {0*vddl} {12.25n} {0*vddl} {12.25n+50p} {1*vddl} {15.25n} {1*vddl}
+ {15.25n+50p} {0*vddl} {18.25n} {0*vddl} {18.25n+50p} {1*vddl} {21.25n} {1*vddl}
+ {21.25n+50p} {0*vddl} {24.25n} {0*vddl} {24.25n+50p} {1*vddl} {27.25n} {1*vddl}
+ {27.25n+50p} {0*vddl} {30.25n} {0*vddl} {30.25n+50p} {1*vddl} {33.25n} {1*vddl}
+ {33.25n+50p} {0*vddl} {36.25n} {0*vddl} {36.25n+50p} {1*vddl} {39.25n} {1*vddl}
+ {39.25n+50p} {0*vddl} {42.25n} {0*vddl} {42.25n+50p} {1*vddl} {45.25n} {1*vddl}
+ {45.25n+50p} {0*vddl} {48.25n} {0*vddl} {48.25n+50p} {1*vddl}
+ )
Xb_d6 d6 s_d6 vdd_bench 0 sg13g2_buf_2
Vd7 s_d7 0 pwl(
+ 0 {1*vddl} {6.25n} {1*vddl} {6.25n+50p} {0*vddl} {9.25n} {0*vddl}
+ {9.25n+50p} {1*vddl} {12.25n} {1*vddl} {12.25n+50p} {0*vddl} {15.25n} {0*vddl}
+ {15.25n+50p} {1*vddl} {18.25n} {1*vddl} {18.25n+50p} {0*vddl} {21.25n} {0*vddl}
+ {21.25n+50p} {1*vddl} {24.25n} {1*vddl} {24.25n+50p} {0*vddl} {27.25n} {0*vddl}
+ {27.25n+50p} {1*vddl} {30.25n} {1*vddl} {30.25n+50p} {0*vddl} {33.25n} {0*vddl}
+ {33.25n+50p} {1*vddl} {36.25n} {1*vddl} {36.25n+50p} {0*vddl} {39.25n} {0*vddl}
+ {39.25n+50p} {1*vddl} {42.25n} {1*vddl} {42.25n+50p} {0*vddl} {45.25n} {0*vddl}
+ {45.25n+50p} {1*vddl} {48.25n} {1*vddl} {48.25n+50p} {0*vddl}
+ )
Xb_d7 d7 s_d7 vdd_bench 0 sg13g2_buf_2
Vd8 s_d8 0 pwl(
+ 0 {0*vddl} {6.25n} {0*vddl} {6.25n+50p} {1*vddl} {9.25n} {1*vddl}
+ {9.25n+50p} {0*vddl} {12.25n} {0*vddl} {12.25n+50p} {1*vddl} {15.25n} {1*vddl}
+ {15.25n+50p} {0*vddl} {18.25n} {0*vddl} {18.25n+50p} {1*vddl} {21.25n} {1*vddl}
+ {21.25n+50p} {0*vddl} {24.25n} {0*vddl} {24.25n+50p} {1*vddl} {27.25n} {1*vddl}
+ {27.25n+50p} {0*vddl} {30.25n} {0*vddl} {30.25n+50p} {1*vddl} {33.25n} {1*vddl}
+ {33.25n+50p} {0*vddl} {36.25n} {0*vddl} {36.25n+50p} {1*vddl} {39.25n} {1*vddl}
+ {39.25n+50p} {0*vddl} {42.25n} {0*vddl} {42.25n+50p} {1*vddl} {45.25n} {1*vddl}
+ {45.25n+50p} {0*vddl} {48.25n} {0*vddl} {48.25n+50p} {1*vddl}
+ )
Xb_d8 d8 s_d8 vdd_bench 0 sg13g2_buf_2
Vd9 s_d9 0 pwl(
+ 0 {1*vddl} {6.25n} {1*vddl} {6.25n+50p} {0*vddl} {9.25n} {0*vddl}
+ {9.25n+50p} {1*vddl} {12.25n} {1*vddl} {12.25n+50p} {0*vddl} {15.25n} {0*vddl}
+ {15.25n+50p} {1*vddl} {18.25n} {1*vddl} {18.25n+50p} {0*vddl} {21.25n} {0*vddl}
+ {21.25n+50p} {1*vddl} {24.25n} {1*vddl} {24.25n+50p} {0*vddl} {27.25n} {0*vddl}
+ {27.25n+50p} {1*vddl} {30.25n} {1*vddl} {30.25n+50p} {0*vddl} {33.25n} {0*vddl}
+ {33.25n+50p} {1*vddl} {36.25n} {1*vddl} {36.25n+50p} {0*vddl} {39.25n} {0*vddl}
+ {39.25n+50p} {1*vddl} {42.25n} {1*vddl} {42.25n+50p} {0*vddl} {45.25n} {0*vddl}
+ {45.25n+50p} {1*vddl} {48.25n} {1*vddl} {48.25n+50p} {0*vddl}
+ )
Xb_d9 d9 s_d9 vdd_bench 0 sg13g2_buf_2
Vd10 s_d10 0 pwl(
+ 0 {0*vddl} {6.25n} {0*vddl} {6.25n+50p} {1*vddl} {9.25n} {1*vddl}
+ {9.25n+50p} {0*vddl} {12.25n} {0*vddl} {12.25n+50p} {1*vddl} {15.25n} {1*vddl}
+ {15.25n+50p} {0*vddl} {18.25n} {0*vddl} {18.25n+50p} {1*vddl} {21.25n} {1*vddl}
+ {21.25n+50p} {0*vddl} {24.25n} {0*vddl} {24.25n+50p} {1*vddl} {27.25n} {1*vddl}
+ {27.25n+50p} {0*vddl} {30.25n} {0*vddl} {30.25n+50p} {1*vddl} {33.25n} {1*vddl}
+ {33.25n+50p} {0*vddl} {36.25n} {0*vddl} {36.25n+50p} {1*vddl} {39.25n} {1*vddl}
+ {39.25n+50p} {0*vddl} {42.25n} {0*vddl} {42.25n+50p} {1*vddl} {45.25n} {1*vddl}
+ {45.25n+50p} {0*vddl} {48.25n} {0*vddl} {48.25n+50p} {1*vddl}
+ )
Xb_d10 d10 s_d10 vdd_bench 0 sg13g2_buf_2
Vd11 s_d11 0 pwl(
+ 0 {1*vddl} {6.25n} {1*vddl} {6.25n+50p} {0*vddl} {9.25n} {0*vddl}
+ {9.25n+50p} {1*vddl} {12.25n} {1*vddl} {12.25n+50p} {0*vddl} {15.25n} {0*vddl}
+ {15.25n+50p} {1*vddl} {18.25n} {1*vddl} {18.25n+50p} {0*vddl} {21.25n} {0*vddl}
+ {21.25n+50p} {1*vddl} {24.25n} {1*vddl} {24.25n+50p} {0*vddl} {27.25n} {0*vddl}
+ {27.25n+50p} {1*vddl} {30.25n} {1*vddl} {30.25n+50p} {0*vddl} {33.25n} {0*vddl}
+ {33.25n+50p} {1*vddl} {36.25n} {1*vddl} {36.25n+50p} {0*vddl} {39.25n} {0*vddl}
+ {39.25n+50p} {1*vddl} {42.25n} {1*vddl} {42.25n+50p} {0*vddl} {45.25n} {0*vddl}
+ {45.25n+50p} {1*vddl} {48.25n} {1*vddl} {48.25n+50p} {0*vddl}
+ )
Xb_d11 d11 s_d11 vdd_bench 0 sg13g2_buf_2
Vd12 s_d12 0 pwl(
+ 0 {0*vddl} {6.25n} {0*vddl} {6.25n+50p} {1*vddl} {9.25n} {1*vddl}
+ {9.25n+50p} {0*vddl} {12.25n} {0*vddl} {12.25n+50p} {1*vddl} {15.25n} {1*vddl}
+ {15.25n+50p} {0*vddl} {18.25n} {0*vddl} {18.25n+50p} {1*vddl} {21.25n} {1*vddl}
+ {21.25n+50p} {0*vddl} {24.25n} {0*vddl} {24.25n+50p} {1*vddl} {27.25n} {1*vddl}
+ {27.25n+50p} {0*vddl} {30.25n} {0*vddl} {30.25n+50p} {1*vddl} {33.25n} {1*vddl}
+ {33.25n+50p} {0*vddl} {36.25n} {0*vddl} {36.25n+50p} {1*vddl} {39.25n} {1*vddl}
+ {39.25n+50p} {0*vddl} {42.25n} {0*vddl} {42.25n+50p} {1*vddl} {45.25n} {1*vddl}
+ {45.25n+50p} {0*vddl} {48.25n} {0*vddl} {48.25n+50p} {1*vddl}
+ )
Xb_d12 d12 s_d12 vdd_bench 0 sg13g2_buf_2
Vd13 s_d13 0 pwl(
+ 0 {1*vddl} {6.25n} {1*vddl} {6.25n+50p} {0*vddl} {9.25n} {0*vddl}
+ {9.25n+50p} {1*vddl} {12.25n} {1*vddl} {12.25n+50p} {0*vddl} {15.25n} {0*vddl}
+ {15.25n+50p} {1*vddl} {18.25n} {1*vddl} {18.25n+50p} {0*vddl} {21.25n} {0*vddl}
+ {21.25n+50p} {1*vddl} {24.25n} {1*vddl} {24.25n+50p} {0*vddl} {27.25n} {0*vddl}
+ {27.25n+50p} {1*vddl} {30.25n} {1*vddl} {30.25n+50p} {0*vddl} {33.25n} {0*vddl}
+ {33.25n+50p} {1*vddl} {36.25n} {1*vddl} {36.25n+50p} {0*vddl} {39.25n} {0*vddl}
+ {39.25n+50p} {1*vddl} {42.25n} {1*vddl} {42.25n+50p} {0*vddl} {45.25n} {0*vddl}
+ {45.25n+50p} {1*vddl} {48.25n} {1*vddl} {48.25n+50p} {0*vddl}
+ )
Xb_d13 d13 s_d13 vdd_bench 0 sg13g2_buf_2
Vd14 s_d14 0 pwl(
+ 0 {0*vddl} {6.25n} {0*vddl} {6.25n+50p} {1*vddl} {9.25n} {1*vddl}
+ {9.25n+50p} {0*vddl} {12.25n} {0*vddl} {12.25n+50p} {1*vddl} {15.25n} {1*vddl}
+ {15.25n+50p} {0*vddl} {18.25n} {0*vddl} {18.25n+50p} {1*vddl} {21.25n} {1*vddl}
+ {21.25n+50p} {0*vddl} {24.25n} {0*vddl} {24.25n+50p} {1*vddl} {27.25n} {1*vddl}
+ {27.25n+50p} {0*vddl} {30.25n} {0*vddl} {30.25n+50p} {1*vddl} {33.25n} {1*vddl}
+ {33.25n+50p} {0*vddl} {36.25n} {0*vddl} {36.25n+50p} {1*vddl} {39.25n} {1*vddl}
+ {39.25n+50p} {0*vddl} {42.25n} {0*vddl} {42.25n+50p} {1*vddl} {45.25n} {1*vddl}
+ {45.25n+50p} {0*vddl} {48.25n} {0*vddl} {48.25n+50p} {1*vddl}
+ )
Xb_d14 d14 s_d14 vdd_bench 0 sg13g2_buf_2
Vd15 s_d15 0 pwl(
+ 0 {1*vddl} {6.25n} {1*vddl} {6.25n+50p} {0*vddl} {9.25n} {0*vddl}
+ {9.25n+50p} {1*vddl} {12.25n} {1*vddl} {12.25n+50p} {0*vddl} {15.25n} {0*vddl}
+ {15.25n+50p} {1*vddl} {18.25n} {1*vddl} {18.25n+50p} {0*vddl} {21.25n} {0*vddl}
+ {21.25n+50p} {1*vddl} {24.25n} {1*vddl} {24.25n+50p} {0*vddl} {27.25n} {0*vddl}
+ {27.25n+50p} {1*vddl} {30.25n} {1*vddl} {30.25n+50p} {0*vddl} {33.25n} {0*vddl}
+ {33.25n+50p} {1*vddl} {36.25n} {1*vddl} {36.25n+50p} {0*vddl} {39.25n} {0*vddl}
+ {39.25n+50p} {1*vddl} {42.25n} {1*vddl} {42.25n+50p} {0*vddl} {45.25n} {0*vddl}
+ {45.25n+50p} {1*vddl} {48.25n} {1*vddl} {48.25n+50p} {0*vddl}
+ )
Xb_d15 d15 s_d15 vdd_bench 0 sg13g2_buf_2

* Q LOADS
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

.tran 50p 233n 0 50p
.save v(tclk)
+ v(rdy) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
+ v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14)
+ v(q15)

.control
run
set wr_singlescale
set wr_vecnames
wrdata mode.txt v(tclk) v(rdy) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
echo "$&vdd $&vddl 6 9 12 15 18 21 24 27 30 33 36 39 42 45 48 51 71 77 83 89 95 101 107 113 119 125 131 137 143 149 155 161 183 186 189 192 195 198 201 204 207 210 213 216 219 222 225 228 231" > mode_schedule.txt
.endc
.end
