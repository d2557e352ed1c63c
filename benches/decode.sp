sram16x16 decode: every address in turn, word lines loaded by the array
* written by benches/gen_decks.py, do not edit

* Below 1 V only slow mode runs, whose word-line enables are 1.5 counts wide, so the
* schedule and the enable pulses are twice as long there.
.param stretch={vdd < 1.0 ? 2 : 1}
.option klu method=gear reltol=1e-3
.include $ROOT/cells/sram_array.spice
.include $ROOT/cells/sram_decoder.spice

* SUPPLIES
VDD vdd_macro 0 {vdd}
VBENCH vdd_bench 0 {vddl}

* DECODER WITH ITS DRIVERS AS IN THE MACRO
Xdecoder a0 a1 a2 a3 wwl_en rwl_en
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3 vdd_macro 0 sram_decoder
Xls_a0 l_a0 a0 vdd_bench vdd_macro 0 sram_ls
Xls_a1 l_a1 a1 vdd_bench vdd_macro 0 sram_ls
Xls_a2 l_a2 a2 vdd_bench vdd_macro 0 sram_ls
Xls_a3 l_a3 a3 vdd_bench vdd_macro 0 sram_ls
Xls_wwl_en l_wwl_en u_wwl_en vdd_bench vdd_macro 0 sram_ls_control
Xbuf_wwl_en wwl_en u_wwl_en vdd_macro 0 sg13g2_buf_4
Xls_rwl_en l_rwl_en u_rwl_en vdd_bench vdd_macro 0 sram_ls_control
Xbuf_rwl_en rwl_en u_rwl_en vdd_macro 0 sg13g2_buf_4

* WORD-LINE LOAD: THE ARRAY WITH ITS BIT LINES HELD AT VDD
Xarray
+ vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro
+ vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro
+ vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro
+ vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdd_macro 0 sram_array
Xwires
+ vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro
+ vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro
+ vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro
+ vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro vdd_macro
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3 0 0 0 0 0 sram_periphery_wires

* ADDRESS AND ENABLES THROUGH KIT BUFFERS
Va0 s_a0 0 pwl(
+ 0 {0*vddl} {6*stretch*1n} {0*vddl} {6*stretch*1n+50p} {1*vddl} {10*stretch*1n} {1*vddl}
+ {10*stretch*1n+50p} {0*vddl} {14*stretch*1n} {0*vddl} {14*stretch*1n+50p} {1*vddl} {18*stretch*1n} {1*vddl}
+ {18*stretch*1n+50p} {0*vddl} {22*stretch*1n} {0*vddl} {22*stretch*1n+50p} {1*vddl} {26*stretch*1n} {1*vddl}
+ {26*stretch*1n+50p} {0*vddl} {30*stretch*1n} {0*vddl} {30*stretch*1n+50p} {1*vddl} {34*stretch*1n} {1*vddl}
+ {34*stretch*1n+50p} {0*vddl} {38*stretch*1n} {0*vddl} {38*stretch*1n+50p} {1*vddl} {42*stretch*1n} {1*vddl}
+ {42*stretch*1n+50p} {0*vddl} {46*stretch*1n} {0*vddl} {46*stretch*1n+50p} {1*vddl} {50*stretch*1n} {1*vddl}
+ {50*stretch*1n+50p} {0*vddl} {54*stretch*1n} {0*vddl} {54*stretch*1n+50p} {1*vddl} {58*stretch*1n} {1*vddl}
+ {58*stretch*1n+50p} {0*vddl} {62*stretch*1n} {0*vddl} {62*stretch*1n+50p} {1*vddl}
+ )
Xb_a0 l_a0 s_a0 vdd_bench 0 sg13g2_buf_2
Va1 s_a1 0 pwl(
+ 0 {0*vddl} {10*stretch*1n} {0*vddl} {10*stretch*1n+50p} {1*vddl} {18*stretch*1n} {1*vddl}
+ {18*stretch*1n+50p} {0*vddl} {26*stretch*1n} {0*vddl} {26*stretch*1n+50p} {1*vddl} {34*stretch*1n} {1*vddl}
+ {34*stretch*1n+50p} {0*vddl} {42*stretch*1n} {0*vddl} {42*stretch*1n+50p} {1*vddl} {50*stretch*1n} {1*vddl}
+ {50*stretch*1n+50p} {0*vddl} {58*stretch*1n} {0*vddl} {58*stretch*1n+50p} {1*vddl}
+ )
Xb_a1 l_a1 s_a1 vdd_bench 0 sg13g2_buf_2
Va2 s_a2 0 pwl(
+ 0 {0*vddl} {18*stretch*1n} {0*vddl} {18*stretch*1n+50p} {1*vddl} {34*stretch*1n} {1*vddl}
+ {34*stretch*1n+50p} {0*vddl} {50*stretch*1n} {0*vddl} {50*stretch*1n+50p} {1*vddl}
+ )
Xb_a2 l_a2 s_a2 vdd_bench 0 sg13g2_buf_2
Va3 s_a3 0 pwl(
+ 0 {0*vddl} {34*stretch*1n} {0*vddl} {34*stretch*1n+50p} {1*vddl}
+ )
Xb_a3 l_a3 s_a3 vdd_bench 0 sg13g2_buf_2
Vwwl_en s_wwl_en 0 pwl(
+ 0 {0*vddl} {3*stretch*1n} {0*vddl} {3*stretch*1n+50p} {1*vddl} {3.8*stretch*1n} {1*vddl}
+ {3.8*stretch*1n+50p} {0*vddl} {7*stretch*1n} {0*vddl} {7*stretch*1n+50p} {1*vddl} {7.8*stretch*1n} {1*vddl}
+ {7.8*stretch*1n+50p} {0*vddl} {11*stretch*1n} {0*vddl} {11*stretch*1n+50p} {1*vddl} {11.8*stretch*1n} {1*vddl}
+ {11.8*stretch*1n+50p} {0*vddl} {15*stretch*1n} {0*vddl} {15*stretch*1n+50p} {1*vddl} {15.8*stretch*1n} {1*vddl}
+ {15.8*stretch*1n+50p} {0*vddl} {19*stretch*1n} {0*vddl} {19*stretch*1n+50p} {1*vddl} {19.8*stretch*1n} {1*vddl}
+ {19.8*stretch*1n+50p} {0*vddl} {23*stretch*1n} {0*vddl} {23*stretch*1n+50p} {1*vddl} {23.8*stretch*1n} {1*vddl}
+ {23.8*stretch*1n+50p} {0*vddl} {27*stretch*1n} {0*vddl} {27*stretch*1n+50p} {1*vddl} {27.8*stretch*1n} {1*vddl}
+ {27.8*stretch*1n+50p} {0*vddl} {31*stretch*1n} {0*vddl} {31*stretch*1n+50p} {1*vddl} {31.8*stretch*1n} {1*vddl}
+ {31.8*stretch*1n+50p} {0*vddl} {35*stretch*1n} {0*vddl} {35*stretch*1n+50p} {1*vddl} {35.8*stretch*1n} {1*vddl}
+ {35.8*stretch*1n+50p} {0*vddl} {39*stretch*1n} {0*vddl} {39*stretch*1n+50p} {1*vddl} {39.8*stretch*1n} {1*vddl}
+ {39.8*stretch*1n+50p} {0*vddl} {43*stretch*1n} {0*vddl} {43*stretch*1n+50p} {1*vddl} {43.8*stretch*1n} {1*vddl}
+ {43.8*stretch*1n+50p} {0*vddl} {47*stretch*1n} {0*vddl} {47*stretch*1n+50p} {1*vddl} {47.8*stretch*1n} {1*vddl}
+ {47.8*stretch*1n+50p} {0*vddl} {51*stretch*1n} {0*vddl} {51*stretch*1n+50p} {1*vddl} {51.8*stretch*1n} {1*vddl}
+ {51.8*stretch*1n+50p} {0*vddl} {55*stretch*1n} {0*vddl} {55*stretch*1n+50p} {1*vddl} {55.8*stretch*1n} {1*vddl}
+ {55.8*stretch*1n+50p} {0*vddl} {59*stretch*1n} {0*vddl} {59*stretch*1n+50p} {1*vddl} {59.8*stretch*1n} {1*vddl}
+ {59.8*stretch*1n+50p} {0*vddl} {63*stretch*1n} {0*vddl} {63*stretch*1n+50p} {1*vddl} {63.8*stretch*1n} {1*vddl}
+ {63.8*stretch*1n+50p} {0*vddl}
+ )
Xb_wwl_en l_wwl_en s_wwl_en vdd_bench 0 sg13g2_buf_2
Vrwl_en s_rwl_en 0 pwl(
+ 0 {0*vddl} {4.2*stretch*1n} {0*vddl} {4.2*stretch*1n+50p} {1*vddl} {5*stretch*1n} {1*vddl}
+ {5*stretch*1n+50p} {0*vddl} {8.2*stretch*1n} {0*vddl} {8.2*stretch*1n+50p} {1*vddl} {9*stretch*1n} {1*vddl}
+ {9*stretch*1n+50p} {0*vddl} {12.2*stretch*1n} {0*vddl} {12.2*stretch*1n+50p} {1*vddl} {13*stretch*1n} {1*vddl}
+ {13*stretch*1n+50p} {0*vddl} {16.2*stretch*1n} {0*vddl} {16.2*stretch*1n+50p} {1*vddl} {17*stretch*1n} {1*vddl}
+ {17*stretch*1n+50p} {0*vddl} {20.2*stretch*1n} {0*vddl} {20.2*stretch*1n+50p} {1*vddl} {21*stretch*1n} {1*vddl}
+ {21*stretch*1n+50p} {0*vddl} {24.2*stretch*1n} {0*vddl} {24.2*stretch*1n+50p} {1*vddl} {25*stretch*1n} {1*vddl}
+ {25*stretch*1n+50p} {0*vddl} {28.2*stretch*1n} {0*vddl} {28.2*stretch*1n+50p} {1*vddl} {29*stretch*1n} {1*vddl}
+ {29*stretch*1n+50p} {0*vddl} {32.2*stretch*1n} {0*vddl} {32.2*stretch*1n+50p} {1*vddl} {33*stretch*1n} {1*vddl}
+ {33*stretch*1n+50p} {0*vddl} {36.2*stretch*1n} {0*vddl} {36.2*stretch*1n+50p} {1*vddl} {37*stretch*1n} {1*vddl}
+ {37*stretch*1n+50p} {0*vddl} {40.2*stretch*1n} {0*vddl} {40.2*stretch*1n+50p} {1*vddl} {41*stretch*1n} {1*vddl}
+ {41*stretch*1n+50p} {0*vddl} {44.2*stretch*1n} {0*vddl} {44.2*stretch*1n+50p} {1*vddl} {45*stretch*1n} {1*vddl}
+ {45*stretch*1n+50p} {0*vddl} {48.2*stretch*1n} {0*vddl} {48.2*stretch*1n+50p} {1*vddl} {49*stretch*1n} {1*vddl}
+ {49*stretch*1n+50p} {0*vddl} {52.2*stretch*1n} {0*vddl} {52.2*stretch*1n+50p} {1*vddl} {53*stretch*1n} {1*vddl}
+ {53*stretch*1n+50p} {0*vddl} {56.2*stretch*1n} {0*vddl} {56.2*stretch*1n+50p} {1*vddl} {57*stretch*1n} {1*vddl}
+ {57*stretch*1n+50p} {0*vddl} {60.2*stretch*1n} {0*vddl} {60.2*stretch*1n+50p} {1*vddl} {61*stretch*1n} {1*vddl}
+ {61*stretch*1n+50p} {0*vddl} {64.2*stretch*1n} {0*vddl} {64.2*stretch*1n+50p} {1*vddl} {65*stretch*1n} {1*vddl}
+ {65*stretch*1n+50p} {0*vddl}
+ )
Xb_rwl_en l_rwl_en s_rwl_en vdd_bench 0 sg13g2_buf_2

.tran 50p {66*stretch*1n} 0 50p
.save v(wwl0)
+ v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7) v(wwl8)
+ v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15) v(rwl0)
+ v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(rwl8)
+ v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)

.csparam vdd={vdd} stretch={stretch}
.control
run
* A word passes when its WWL and RWL each pass 0.9 VDD under their own enable and
* every other word line stays under 0.2 VDD while the address is set.
let words = 0
foreach address 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let begin = (2 + 4*$address)*stretch*1n
  let window = (time ge begin) * (time lt begin + 4*stretch*1n)
  let write_window = (time ge begin + 1*stretch*1n) * (time lt begin + 2.2*stretch*1n)
  let read_window = (time ge begin + 2.2*stretch*1n) * (time lt begin + 3.6*stretch*1n)
  let good = 1
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if $row = $address
      if vecmax(v(wwl$row) * write_window) < 0.9*vdd
        let good = 0
      end
      if vecmax(v(rwl$row) * read_window) < 0.9*vdd
        let good = 0
      end
    else
      if vecmax(v(wwl$row) * window) > 0.2*vdd
        let good = 0
      end
      if vecmax(v(rwl$row) * window) > 0.2*vdd
        let good = 0
      end
    end
  end
  let words = words + good
end
echo "words_ok = $&words"
.endc
.end
