sram_decoder words: every address in turn on the extracted decoder, 25 fF on each word line

.param tstop=42n
.option klu method=gear reltol=1e-3

* SUPPLIES
VDD vdd 0 {vdd}

* DECODER
Xdecoder a0 a1 a2 a3 wwl_en rwl_en
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3 vdd 0 sram_decoder

* WORD-LINE LOADS
Cwwl0 wwl0 0 25f
Cwwl1 wwl1 0 25f
Cwwl2 wwl2 0 25f
Cwwl3 wwl3 0 25f
Cwwl4 wwl4 0 25f
Cwwl5 wwl5 0 25f
Cwwl6 wwl6 0 25f
Cwwl7 wwl7 0 25f
Cwwl8 wwl8 0 25f
Cwwl9 wwl9 0 25f
Cwwl10 wwl10 0 25f
Cwwl11 wwl11 0 25f
Cwwl12 wwl12 0 25f
Cwwl13 wwl13 0 25f
Cwwl14 wwl14 0 25f
Cwwl15 wwl15 0 25f
Crwl0 rwl0 0 25f
Crwl1 rwl1 0 25f
Crwl2 rwl2 0 25f
Crwl3 rwl3 0 25f
Crwl4 rwl4 0 25f
Crwl5 rwl5 0 25f
Crwl6 rwl6 0 25f
Crwl7 rwl7 0 25f
Crwl8 rwl8 0 25f
Crwl9 rwl9 0 25f
Crwl10 rwl10 0 25f
Crwl11 rwl11 0 25f
Crwl12 rwl12 0 25f
Crwl13 rwl13 0 25f
Crwl14 rwl14 0 25f
Crwl15 rwl15 0 25f

* ADDRESS THROUGH KIT BUFFERS
* Address a is set at 1 + 2.5a ns and held for 2.5 ns.
Vs_a0 s_a0 0 pwl(
+ 0n 0 3.5n 0 3.55n {vdd} 6n {vdd} 6.05n 0 8.5n 0
+ 8.55n {vdd} 11n {vdd} 11.05n 0 13.5n 0 13.55n {vdd} 16n {vdd}
+ 16.05n 0 18.5n 0 18.55n {vdd} 21n {vdd} 21.05n 0 23.5n 0
+ 23.55n {vdd} 26n {vdd} 26.05n 0 28.5n 0 28.55n {vdd} 31n {vdd}
+ 31.05n 0 33.5n 0 33.55n {vdd} 36n {vdd} 36.05n 0 38.5n 0
+ 38.55n {vdd}
+ )
Xb_a0 a0 s_a0 vdd 0 sg13g2_buf_2
Vs_a1 s_a1 0 pwl(
+ 0n 0 6n 0 6.05n {vdd} 11n {vdd} 11.05n 0 16n 0
+ 16.05n {vdd} 21n {vdd} 21.05n 0 26n 0 26.05n {vdd} 31n {vdd}
+ 31.05n 0 36n 0 36.05n {vdd}
+ )
Xb_a1 a1 s_a1 vdd 0 sg13g2_buf_2
Vs_a2 s_a2 0 pwl(
+ 0n 0 11n 0 11.05n {vdd} 21n {vdd} 21.05n 0 31n 0
+ 31.05n {vdd}
+ )
Xb_a2 a2 s_a2 vdd 0 sg13g2_buf_2
Vs_a3 s_a3 0 pwl(
+ 0n 0 21n 0 21.05n {vdd}
+ )
Xb_a3 a3 s_a3 vdd 0 sg13g2_buf_2

* ENABLES THROUGH KIT BUFFERS
* WWL_EN is high from 0.5 to 1.0 ns into each address and RWL_EN from 1.2 to 1.7 ns. The
* 0.8 ns after RWL_EN lets the last word line fall at ss before the next address is judged.
Vs_wwl_en s_wwl_en 0 pwl(
+ 0n 0 1.5n 0 1.55n {vdd} 2n {vdd} 2.05n 0 4n 0
+ 4.05n {vdd} 4.5n {vdd} 4.55n 0 6.5n 0 6.55n {vdd} 7n {vdd}
+ 7.05n 0 9n 0 9.05n {vdd} 9.5n {vdd} 9.55n 0 11.5n 0
+ 11.55n {vdd} 12n {vdd} 12.05n 0 14n 0 14.05n {vdd} 14.5n {vdd}
+ 14.55n 0 16.5n 0 16.55n {vdd} 17n {vdd} 17.05n 0 19n 0
+ 19.05n {vdd} 19.5n {vdd} 19.55n 0 21.5n 0 21.55n {vdd} 22n {vdd}
+ 22.05n 0 24n 0 24.05n {vdd} 24.5n {vdd} 24.55n 0 26.5n 0
+ 26.55n {vdd} 27n {vdd} 27.05n 0 29n 0 29.05n {vdd} 29.5n {vdd}
+ 29.55n 0 31.5n 0 31.55n {vdd} 32n {vdd} 32.05n 0 34n 0
+ 34.05n {vdd} 34.5n {vdd} 34.55n 0 36.5n 0 36.55n {vdd} 37n {vdd}
+ 37.05n 0 39n 0 39.05n {vdd} 39.5n {vdd} 39.55n 0
+ )
Xb_wwl_en wwl_en s_wwl_en vdd 0 sg13g2_buf_2
Vs_rwl_en s_rwl_en 0 pwl(
+ 0n 0 2.2n 0 2.25n {vdd} 2.7n {vdd} 2.75n 0 4.7n 0
+ 4.75n {vdd} 5.2n {vdd} 5.25n 0 7.2n 0 7.25n {vdd} 7.7n {vdd}
+ 7.75n 0 9.7n 0 9.75n {vdd} 10.2n {vdd} 10.25n 0 12.2n 0
+ 12.25n {vdd} 12.7n {vdd} 12.75n 0 14.7n 0 14.75n {vdd} 15.2n {vdd}
+ 15.25n 0 17.2n 0 17.25n {vdd} 17.7n {vdd} 17.75n 0 19.7n 0
+ 19.75n {vdd} 20.2n {vdd} 20.25n 0 22.2n 0 22.25n {vdd} 22.7n {vdd}
+ 22.75n 0 24.7n 0 24.75n {vdd} 25.2n {vdd} 25.25n 0 27.2n 0
+ 27.25n {vdd} 27.7n {vdd} 27.75n 0 29.7n 0 29.75n {vdd} 30.2n {vdd}
+ 30.25n 0 32.2n 0 32.25n {vdd} 32.7n {vdd} 32.75n 0 34.7n 0
+ 34.75n {vdd} 35.2n {vdd} 35.25n 0 37.2n 0 37.25n {vdd} 37.7n {vdd}
+ 37.75n 0 39.7n 0 39.75n {vdd} 40.2n {vdd} 40.25n 0
+ )
Xb_rwl_en rwl_en s_rwl_en vdd 0 sg13g2_buf_2

.tran 10p {tstop} 0 20p
.save v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7)
+ v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15)
+ v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7)
+ v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)

.csparam vdd={vdd}
.control
run
* Address a passes when its WWL and RWL pass 0.9 VDD and every other word line stays
* under 0.1 VDD for the whole of its 2.5 ns.
let words = 0
foreach address 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let begin = (1 + 2.5*$address)*1n
  let window = (time ge begin) * (time lt begin + 2.5n)
  let good = 1
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if $row = $address
      if vecmax(v(wwl$row) * window) < 0.9*vdd
        let good = 0
      end
      if vecmax(v(rwl$row) * window) < 0.9*vdd
        let good = 0
      end
    else
      if vecmax(v(wwl$row) * window) > 0.1*vdd
        let good = 0
      end
      if vecmax(v(rwl$row) * window) > 0.1*vdd
        let good = 0
      end
    end
  end
  let words = words + good
end
echo "words_ok = $&words"
.endc
.end
