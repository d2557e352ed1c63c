sram16x16 supply current: write and read alternating, one access every 10 counts
* written by benches/gen_decks.py, do not edit

.param speed=1
.param crd=10 cwr=10
.param e0=6 tlag=0.25
.param tstop={(e0 + 10*crd + 0*cwr + 2)*1n}
.csparam crd={crd} cwr={cwr} e0={e0} tlag={tlag} vddl={vddl} vdd={vdd} tstop={tstop}
* With steps of 50 ps at most and trtol 20 the solver takes a fifth to a third fewer
* Newton iterations than with 100 ps and trtol 7, since each step converges sooner.
* trtol 20 with 100 ps steps ended ff runs with "timestep too small". Against
* reference runs (gear, reltol 1e-4, trtol 7, 20 ps) of the read at ss, 0 C in both
* modes, trap gives the least split within 0.4% and read access within 1%, where gear
* at these settings reads up to 9% less split and 2.3% longer access.
* The power deck keeps gear, since trap reads 1.3% less supply current at tt and
* no reference run of this deck has been made.
.option klu method=gear reltol=1e-3 trtol=20

.include $ROOT/cells/sram_array.spice
.include $ROOT/cells/sram16x16.spice
.include $ROOT/build/seq/sram_seq.spice

* SUPPLIES
VDD vdd_macro 0 {vdd}
VDDL vddl_macro 0 {vddl}
VBENCH vdd_bench 0 {vddl}

* MACRO
Xmacro tclk rst_n en we speed a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ rdy vdd_macro vddl_macro 0 sram16x16

* CLOCK, RESET AND MODE THROUGH KIT BUFFERS
* A sine source has no breakpoints, so the solver takes fewer steps. The kit buffer
* squares it into a real clock edge that reaches the pin a buffer delay after each
* whole nanosecond, high for 0.5 ns of each period.
Vtclk s_tclk 0 sin({vddl/2} {vddl/2} 1G 0 0 0)
Vrst_n s_rst_n 0 pwl(0 0 2.3n 0 2.35n {vddl})
Vspeed s_speed 0 {speed*vddl}
Xb_tclk tclk s_tclk vdd_bench 0 sg13g2_buf_2
Xb_rst_n rst_n s_rst_n vdd_bench 0 sg13g2_buf_2
Xb_speed speed s_speed vdd_bench 0 sg13g2_buf_2

* REQUESTS THROUGH KIT BUFFERS
Ven s_en 0 pwl(
+ 0 {0*vddl} {(e0 + 0*crd + 0*cwr + -0.75)*1n} {0*vddl} {(e0 + 0*crd + 0*cwr + -0.75)*1n+50p} {1*vddl} {(e0 + 0*crd + 0*cwr + 0.25)*1n} {1*vddl}
+ {(e0 + 0*crd + 0*cwr + 0.25)*1n+50p} {0*vddl} {(e0 + 1*crd + 0*cwr + -0.75)*1n} {0*vddl} {(e0 + 1*crd + 0*cwr + -0.75)*1n+50p} {1*vddl} {(e0 + 1*crd + 0*cwr + 0.25)*1n} {1*vddl}
+ {(e0 + 1*crd + 0*cwr + 0.25)*1n+50p} {0*vddl} {(e0 + 2*crd + 0*cwr + -0.75)*1n} {0*vddl} {(e0 + 2*crd + 0*cwr + -0.75)*1n+50p} {1*vddl} {(e0 + 2*crd + 0*cwr + 0.25)*1n} {1*vddl}
+ {(e0 + 2*crd + 0*cwr + 0.25)*1n+50p} {0*vddl} {(e0 + 3*crd + 0*cwr + -0.75)*1n} {0*vddl} {(e0 + 3*crd + 0*cwr + -0.75)*1n+50p} {1*vddl} {(e0 + 3*crd + 0*cwr + 0.25)*1n} {1*vddl}
+ {(e0 + 3*crd + 0*cwr + 0.25)*1n+50p} {0*vddl} {(e0 + 4*crd + 0*cwr + -0.75)*1n} {0*vddl} {(e0 + 4*crd + 0*cwr + -0.75)*1n+50p} {1*vddl} {(e0 + 4*crd + 0*cwr + 0.25)*1n} {1*vddl}
+ {(e0 + 4*crd + 0*cwr + 0.25)*1n+50p} {0*vddl} {(e0 + 5*crd + 0*cwr + -0.75)*1n} {0*vddl} {(e0 + 5*crd + 0*cwr + -0.75)*1n+50p} {1*vddl} {(e0 + 5*crd + 0*cwr + 0.25)*1n} {1*vddl}
+ {(e0 + 5*crd + 0*cwr + 0.25)*1n+50p} {0*vddl} {(e0 + 6*crd + 0*cwr + -0.75)*1n} {0*vddl} {(e0 + 6*crd + 0*cwr + -0.75)*1n+50p} {1*vddl} {(e0 + 6*crd + 0*cwr + 0.25)*1n} {1*vddl}
+ {(e0 + 6*crd + 0*cwr + 0.25)*1n+50p} {0*vddl} {(e0 + 7*crd + 0*cwr + -0.75)*1n} {0*vddl} {(e0 + 7*crd + 0*cwr + -0.75)*1n+50p} {1*vddl} {(e0 + 7*crd + 0*cwr + 0.25)*1n} {1*vddl}
+ {(e0 + 7*crd + 0*cwr + 0.25)*1n+50p} {0*vddl} {(e0 + 8*crd + 0*cwr + -0.75)*1n} {0*vddl} {(e0 + 8*crd + 0*cwr + -0.75)*1n+50p} {1*vddl} {(e0 + 8*crd + 0*cwr + 0.25)*1n} {1*vddl}
+ {(e0 + 8*crd + 0*cwr + 0.25)*1n+50p} {0*vddl} {(e0 + 9*crd + 0*cwr + -0.75)*1n} {0*vddl} {(e0 + 9*crd + 0*cwr + -0.75)*1n+50p} {1*vddl} {(e0 + 9*crd + 0*cwr + 0.25)*1n} {1*vddl}
+ {(e0 + 9*crd + 0*cwr + 0.25)*1n+50p} {0*vddl}
+ )
Xb_en en s_en vdd_bench 0 sg13g2_buf_2
Vwe s_we 0 pwl(
+ 0 {1*vddl} {(e0 + 0*crd + 0*cwr + 0.25)*1n} {1*vddl} {(e0 + 0*crd + 0*cwr + 0.25)*1n+50p} {0*vddl} {(e0 + 1*crd + 0*cwr + 0.25)*1n} {0*vddl}
+ {(e0 + 1*crd + 0*cwr + 0.25)*1n+50p} {1*vddl} {(e0 + 2*crd + 0*cwr + 0.25)*1n} {1*vddl} {(e0 + 2*crd + 0*cwr + 0.25)*1n+50p} {0*vddl} {(e0 + 3*crd + 0*cwr + 0.25)*1n} {0*vddl}
+ {(e0 + 3*crd + 0*cwr + 0.25)*1n+50p} {1*vddl} {(e0 + 4*crd + 0*cwr + 0.25)*1n} {1*vddl} {(e0 + 4*crd + 0*cwr + 0.25)*1n+50p} {0*vddl} {(e0 + 5*crd + 0*cwr + 0.25)*1n} {0*vddl}
+ {(e0 + 5*crd + 0*cwr + 0.25)*1n+50p} {1*vddl} {(e0 + 6*crd + 0*cwr + 0.25)*1n} {1*vddl} {(e0 + 6*crd + 0*cwr + 0.25)*1n+50p} {0*vddl} {(e0 + 7*crd + 0*cwr + 0.25)*1n} {0*vddl}
+ {(e0 + 7*crd + 0*cwr + 0.25)*1n+50p} {1*vddl} {(e0 + 8*crd + 0*cwr + 0.25)*1n} {1*vddl} {(e0 + 8*crd + 0*cwr + 0.25)*1n+50p} {0*vddl}
+ )
Xb_we we s_we vdd_bench 0 sg13g2_buf_2
Va0 s_a0 0 pwl(
+ 0 {1*vddl}
+ )
Xb_a0 a0 s_a0 vdd_bench 0 sg13g2_buf_2
Va1 s_a1 0 pwl(
+ 0 {1*vddl}
+ )
Xb_a1 a1 s_a1 vdd_bench 0 sg13g2_buf_2
Va2 s_a2 0 pwl(
+ 0 {0*vddl}
+ )
Xb_a2 a2 s_a2 vdd_bench 0 sg13g2_buf_2
Va3 s_a3 0 pwl(
+ 0 {0*vddl}
+ )
Xb_a3 a3 s_a3 vdd_bench 0 sg13g2_buf_2
Vd0 s_d0 0 pwl(
+ 0 {0*vddl} {(e0 + 1*crd + 0*cwr + 0.25)*1n} {0*vddl} {(e0 + 1*crd + 0*cwr + 0.25)*1n+50p} {1*vddl} {(e0 + 3*crd + 0*cwr + 0.25)*1n} {1*vddl}
+ {(e0 + 3*crd + 0*cwr + 0.25)*1n+50p} {0*vddl} {(e0 + 5*crd + 0*cwr + 0.25)*1n} {0*vddl} {(e0 + 5*crd + 0*cwr + 0.25)*1n+50p} {1*vddl} {(e0 + 7*crd + 0*cwr + 0.25)*1n} {1*vddl}
+ {(e0 + 7*crd + 0*cwr + 0.25)*1n+50p} {0*vddl}
+ )
Xb_d0 d0 s_d0 vdd_bench 0 sg13g2_buf_2
Vd1 s_d1 0 pwl(
+ 0 {1*vddl} {(e0 + 1*crd + 0*cwr + 0.25)*1n} {1*vddl} {(e0 + 1*crd + 0*cwr + 0.25)*1n+50p} {0*vddl} {(e0 + 3*crd + 0*cwr + 0.25)*1n} {0*vddl}
+ {(e0 + 3*crd + 0*cwr + 0.25)*1n+50p} {1*vddl} {(e0 + 5*crd + 0*cwr + 0.25)*1n} {1*vddl} {(e0 + 5*crd + 0*cwr + 0.25)*1n+50p} {0*vddl} {(e0 + 7*crd + 0*cwr + 0.25)*1n} {0*vddl}
+ {(e0 + 7*crd + 0*cwr + 0.25)*1n+50p} {1*vddl}
+ )
Xb_d1 d1 s_d1 vdd_bench 0 sg13g2_buf_2
Vd2 s_d2 0 pwl(
+ 0 {0*vddl} {(e0 + 1*crd + 0*cwr + 0.25)*1n} {0*vddl} {(e0 + 1*crd + 0*cwr + 0.25)*1n+50p} {1*vddl} {(e0 + 3*crd + 0*cwr + 0.25)*1n} {1*vddl}
+ {(e0 + 3*crd + 0*cwr + 0.25)*1n+50p} {0*vddl} {(e0 + 5*crd + 0*cwr + 0.25)*1n} {0*vddl} {(e0 + 5*crd + 0*cwr + 0.25)*1n+50p} {1*vddl} {(e0 + 7*crd + 0*cwr + 0.25)*1n} {1*vddl}
+ {(e0 + 7*crd + 0*cwr + 0.25)*1n+50p} {0*vddl}
+ )
Xb_d2 d2 s_d2 vdd_bench 0 sg13g2_buf_2
Vd3 s_d3 0 pwl(
+ 0 {1*vddl} {(e0 + 1*crd + 0*cwr + 0.25)*1n} {1*vddl} {(e0 + 1*crd + 0*cwr + 0.25)*1n+50p} {0*vddl} {(e0 + 3*crd + 0*cwr + 0.25)*1n} {0*vddl}
+ {(e0 + 3*crd + 0*cwr + 0.25)*1n+50p} {1*vddl} {(e0 + 5*crd + 0*cwr + 0.25)*1n} {1*vddl} {(e0 + 5*crd + 0*cwr + 0.25)*1n+50p} {0*vddl} {(e0 + 7*crd + 0*cwr + 0.25)*1n} {0*vddl}
+ {(e0 + 7*crd + 0*cwr + 0.25)*1n+50p} {1*vddl}
+ )
Xb_d3 d3 s_d3 vdd_bench 0 sg13g2_buf_2
Vd4 s_d4 0 pwl(
+ 0 {0*vddl} {(e0 + 1*crd + 0*cwr + 0.25)*1n} {0*vddl} {(e0 + 1*crd + 0*cwr + 0.25)*1n+50p} {1*vddl} {(e0 + 3*crd + 0*cwr + 0.25)*1n} {1*vddl}
+ {(e0 + 3*crd + 0*cwr + 0.25)*1n+50p} {0*vddl} {(e0 + 5*crd + 0*cwr + 0.25)*1n} {0*vddl} {(e0 + 5*crd + 0*cwr + 0.25)*1n+50p} {1*vddl} {(e0 + 7*crd + 0*cwr + 0.25)*1n} {1*vddl}
+ {(e0 + 7*crd + 0*cwr + 0.25)*1n+50p} {0*vddl}
+ )
Xb_d4 d4 s_d4 vdd_bench 0 sg13g2_buf_2
Vd5 s_d5 0 pwl(
+ 0 {1*vddl} {(e0 + 1*crd + 0*cwr + 0.25)*1n} {1*vddl} {(e0 + 1*crd + 0*cwr + 0.25)*1n+50p} {0*vddl} {(e0 + 3*crd + 0*cwr + 0.25)*1n} {0*vddl}
+ {(e0 + 3*crd + 0*cwr + 0.25)*1n+50p} {1*vddl} {(e0 + 5*crd + 0*cwr + 0.25)*1n} {1*vddl} {(e0 + 5*crd + 0*cwr + 0.25)*1n+50p} {0*vddl} {(e0 + 7*crd + 0*cwr + 0.25)*1n} {0*vddl}
+ {(e0 + 7*crd + 0*cwr + 0.25)*1n+50p} {1*vddl}
+ )
Xb_d5 d5 s_d5 vdd_bench 0 sg13g2_buf_2
Vd6 s_d6 0 pwl(
+ 0 {0*vddl} {(e0 + 1*crd + 0*cwr + 0.25)*1n} {0*vddl} {(e0 + 1*crd + 0*cwr + 0.25)*1n+50p} {1*vddl} {(e0 + 3*crd + 0*cwr + 0.25)*1n} {1*vddl}
+ {(e0 + 3*crd + 0*cwr + 0.25)*1n+50p} {0*vddl} {(e0 + 5*crd + 0*cwr + 0.25)*1n} {0*vddl} {(e0 + 5*crd + 0*cwr + 0.25)*1n+50p} {1*vddl} {(e0 + 7*crd + 0*cwr + 0.25)*1n} {1*vddl}
+ {(e0 + 7*crd + 0*cwr + 0.25)*1n+50p} {0*vddl}
+ )
Xb_d6 d6 s_d6 vdd_bench 0 sg13g2_buf_2
Vd7 s_d7 0 pwl(
+ 0 {1*vddl} {(e0 + 1*crd + 0*cwr + 0.25)*1n} {1*vddl} {(e0 + 1*crd + 0*cwr + 0.25)*1n+50p} {0*vddl} {(e0 + 3*crd + 0*cwr + 0.25)*1n} {0*vddl}
+ {(e0 + 3*crd + 0*cwr + 0.25)*1n+50p} {1*vddl} {(e0 + 5*crd + 0*cwr + 0.25)*1n} {1*vddl} {(e0 + 5*crd + 0*cwr + 0.25)*1n+50p} {0*vddl} {(e0 + 7*crd + 0*cwr + 0.25)*1n} {0*vddl}
+ {(e0 + 7*crd + 0*cwr + 0.25)*1n+50p} {1*vddl}
+ )
Xb_d7 d7 s_d7 vdd_bench 0 sg13g2_buf_2
Vd8 s_d8 0 pwl(
+ 0 {0*vddl} {(e0 + 1*crd + 0*cwr + 0.25)*1n} {0*vddl} {(e0 + 1*crd + 0*cwr + 0.25)*1n+50p} {1*vddl} {(e0 + 3*crd + 0*cwr + 0.25)*1n} {1*vddl}
+ {(e0 + 3*crd + 0*cwr + 0.25)*1n+50p} {0*vddl} {(e0 + 5*crd + 0*cwr + 0.25)*1n} {0*vddl} {(e0 + 5*crd + 0*cwr + 0.25)*1n+50p} {1*vddl} {(e0 + 7*crd + 0*cwr + 0.25)*1n} {1*vddl}
+ {(e0 + 7*crd + 0*cwr + 0.25)*1n+50p} {0*vddl}
+ )
Xb_d8 d8 s_d8 vdd_bench 0 sg13g2_buf_2
Vd9 s_d9 0 pwl(
+ 0 {1*vddl} {(e0 + 1*crd + 0*cwr + 0.25)*1n} {1*vddl} {(e0 + 1*crd + 0*cwr + 0.25)*1n+50p} {0*vddl} {(e0 + 3*crd + 0*cwr + 0.25)*1n} {0*vddl}
+ {(e0 + 3*crd + 0*cwr + 0.25)*1n+50p} {1*vddl} {(e0 + 5*crd + 0*cwr + 0.25)*1n} {1*vddl} {(e0 + 5*crd + 0*cwr + 0.25)*1n+50p} {0*vddl} {(e0 + 7*crd + 0*cwr + 0.25)*1n} {0*vddl}
+ {(e0 + 7*crd + 0*cwr + 0.25)*1n+50p} {1*vddl}
+ )
Xb_d9 d9 s_d9 vdd_bench 0 sg13g2_buf_2
Vd10 s_d10 0 pwl(
+ 0 {0*vddl} {(e0 + 1*crd + 0*cwr + 0.25)*1n} {0*vddl} {(e0 + 1*crd + 0*cwr + 0.25)*1n+50p} {1*vddl} {(e0 + 3*crd + 0*cwr + 0.25)*1n} {1*vddl}
+ {(e0 + 3*crd + 0*cwr + 0.25)*1n+50p} {0*vddl} {(e0 + 5*crd + 0*cwr + 0.25)*1n} {0*vddl} {(e0 + 5*crd + 0*cwr + 0.25)*1n+50p} {1*vddl} {(e0 + 7*crd + 0*cwr + 0.25)*1n} {1*vddl}
+ {(e0 + 7*crd + 0*cwr + 0.25)*1n+50p} {0*vddl}
+ )
Xb_d10 d10 s_d10 vdd_bench 0 sg13g2_buf_2
Vd11 s_d11 0 pwl(
+ 0 {1*vddl} {(e0 + 1*crd + 0*cwr + 0.25)*1n} {1*vddl} {(e0 + 1*crd + 0*cwr + 0.25)*1n+50p} {0*vddl} {(e0 + 3*crd + 0*cwr + 0.25)*1n} {0*vddl}
+ {(e0 + 3*crd + 0*cwr + 0.25)*1n+50p} {1*vddl} {(e0 + 5*crd + 0*cwr + 0.25)*1n} {1*vddl} {(e0 + 5*crd + 0*cwr + 0.25)*1n+50p} {0*vddl} {(e0 + 7*crd + 0*cwr + 0.25)*1n} {0*vddl}
+ {(e0 + 7*crd + 0*cwr + 0.25)*1n+50p} {1*vddl}
+ )
Xb_d11 d11 s_d11 vdd_bench 0 sg13g2_buf_2
Vd12 s_d12 0 pwl(
+ 0 {0*vddl} {(e0 + 1*crd + 0*cwr + 0.25)*1n} {0*vddl} {(e0 + 1*crd + 0*cwr + 0.25)*1n+50p} {1*vddl} {(e0 + 3*crd + 0*cwr + 0.25)*1n} {1*vddl}
+ {(e0 + 3*crd + 0*cwr + 0.25)*1n+50p} {0*vddl} {(e0 + 5*crd + 0*cwr + 0.25)*1n} {0*vddl} {(e0 + 5*crd + 0*cwr + 0.25)*1n+50p} {1*vddl} {(e0 + 7*crd + 0*cwr + 0.25)*1n} {1*vddl}
+ {(e0 + 7*crd + 0*cwr + 0.25)*1n+50p} {0*vddl}
+ )
Xb_d12 d12 s_d12 vdd_bench 0 sg13g2_buf_2
Vd13 s_d13 0 pwl(
+ 0 {1*vddl} {(e0 + 1*crd + 0*cwr + 0.25)*1n} {1*vddl} {(e0 + 1*crd + 0*cwr + 0.25)*1n+50p} {0*vddl} {(e0 + 3*crd + 0*cwr + 0.25)*1n} {0*vddl}
+ {(e0 + 3*crd + 0*cwr + 0.25)*1n+50p} {1*vddl} {(e0 + 5*crd + 0*cwr + 0.25)*1n} {1*vddl} {(e0 + 5*crd + 0*cwr + 0.25)*1n+50p} {0*vddl} {(e0 + 7*crd + 0*cwr + 0.25)*1n} {0*vddl}
+ {(e0 + 7*crd + 0*cwr + 0.25)*1n+50p} {1*vddl}
+ )
Xb_d13 d13 s_d13 vdd_bench 0 sg13g2_buf_2
Vd14 s_d14 0 pwl(
+ 0 {0*vddl} {(e0 + 1*crd + 0*cwr + 0.25)*1n} {0*vddl} {(e0 + 1*crd + 0*cwr + 0.25)*1n+50p} {1*vddl} {(e0 + 3*crd + 0*cwr + 0.25)*1n} {1*vddl}
+ {(e0 + 3*crd + 0*cwr + 0.25)*1n+50p} {0*vddl} {(e0 + 5*crd + 0*cwr + 0.25)*1n} {0*vddl} {(e0 + 5*crd + 0*cwr + 0.25)*1n+50p} {1*vddl} {(e0 + 7*crd + 0*cwr + 0.25)*1n} {1*vddl}
+ {(e0 + 7*crd + 0*cwr + 0.25)*1n+50p} {0*vddl}
+ )
Xb_d14 d14 s_d14 vdd_bench 0 sg13g2_buf_2
Vd15 s_d15 0 pwl(
+ 0 {1*vddl} {(e0 + 1*crd + 0*cwr + 0.25)*1n} {1*vddl} {(e0 + 1*crd + 0*cwr + 0.25)*1n+50p} {0*vddl} {(e0 + 3*crd + 0*cwr + 0.25)*1n} {0*vddl}
+ {(e0 + 3*crd + 0*cwr + 0.25)*1n+50p} {1*vddl} {(e0 + 5*crd + 0*cwr + 0.25)*1n} {1*vddl} {(e0 + 5*crd + 0*cwr + 0.25)*1n+50p} {0*vddl} {(e0 + 7*crd + 0*cwr + 0.25)*1n} {0*vddl}
+ {(e0 + 7*crd + 0*cwr + 0.25)*1n+50p} {1*vddl}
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

.tran 50p {tstop} 0 50p
.save v(tclk)
+ v(rdy) v(xmacro.sae) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5)
+ v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13)
+ v(q14) v(q15) v(xmacro.rbl0) v(xmacro.rbl1) v(xmacro.rbl2) v(xmacro.rbl3) v(xmacro.rbl4) v(xmacro.rbl5)
+ v(xmacro.rbl6) v(xmacro.rbl7) v(xmacro.rbl8) v(xmacro.rbl9) v(xmacro.rbl10) v(xmacro.rbl11) v(xmacro.rbl12) v(xmacro.rbl13)
+ v(xmacro.rbl14) v(xmacro.rbl15) v(xmacro.rblb0) v(xmacro.rblb1) v(xmacro.rblb2) v(xmacro.rblb3) v(xmacro.rblb4) v(xmacro.rblb5)
+ v(xmacro.rblb6) v(xmacro.rblb7) v(xmacro.rblb8) v(xmacro.rblb9) v(xmacro.rblb10) v(xmacro.rblb11) v(xmacro.rblb12) v(xmacro.rblb13)
+ v(xmacro.rblb14) v(xmacro.rblb15) i(VDD) i(VDDL)

.control
run
let from = (e0 + 2*crd)*1n
let to = (e0 + 10*crd)*1n
meas tran ivdd_avg avg i(VDD) from=$&from to=$&to
meas tran ivddl_avg avg i(VDDL) from=$&from to=$&to
let vdd_ma = -1000*ivdd_avg
let vddl_ma = -1000*ivddl_avg
let supply_ma = vdd_ma + vddl_ma
echo "i_vdd_ma = $&vdd_ma"
echo "i_vddl_ma = $&vddl_ma"
echo "i_supply_ma = $&supply_ma"
.endc
.end
