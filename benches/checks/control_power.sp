* Control paths on VDD: charge of each shifter and buffer for one pulse into the column loads
.lib cornerMOSlv.lib mos_CORNER
.temp TEMP
.include KIT/sg13g2_buf_2.spice
.include KIT/sg13g2_buf_4.spice
.include KIT/sg13g2_buf_8.spice
.include LS_CONTROL
.include ROOT/cells/sram_precharge.spice
.include ROOT/cells/sram_wdrv.spice
.include ROOT/cells/sram_sa.spice
.include ROOT/cells/sram_decoder.spice
.option klu method=gear reltol=1e-3

.param vdd=@VDD@ vddl=@VDDL@ width=@WIDTH@ low=@LOW@

* SUPPLIES
VDDL vddl 0 {vddl}
VLOAD vload 0 {vdd}
VLS_RPRE_N vls_rpre_n 0 {vdd}
VBUF_RPRE_N vbuf_rpre_n 0 {vdd}
VLS_WPRE_N vls_wpre_n 0 {vdd}
VBUF_WPRE_N vbuf_wpre_n 0 {vdd}
VLS_WDEN vls_wden 0 {vdd}
VBUF_WDEN vbuf_wden 0 {vdd}
VLS_SAE vls_sae 0 {vdd}
VBUF_SAE vbuf_sae 0 {vdd}
VLS_WWL_EN vls_wwl_en 0 {vdd}
VBUF_WWL_EN vbuf_wwl_en 0 {vdd}
VLS_RWL_EN vls_rwl_en 0 {vdd}
VBUF_RWL_EN vbuf_rwl_en 0 {vdd}

* ONE PULSE ON EVERY CONTROL, DRIVEN FROM THE LOGIC RAIL
* A low pulse (low=1) stands for a control's low window between accesses.
Vpulse pulse 0 pwl(0 {low*vddl} 1n {low*vddl} 1.05n {(1 - low)*vddl} {1n + width} {(1 - low)*vddl} {1.05n + width} {low*vddl})
Xdrive_rpre_n rpre_n_l pulse vddl 0 sg13g2_buf_2
Xdrive_wpre_n wpre_n_l pulse vddl 0 sg13g2_buf_2
Xdrive_wden wden_l pulse vddl 0 sg13g2_buf_2
Xdrive_sae sae_l pulse vddl 0 sg13g2_buf_2
Xdrive_wwl_en wwl_en_l pulse vddl 0 sg13g2_buf_2
Xdrive_rwl_en rwl_en_l pulse vddl 0 sg13g2_buf_2

* SHIFTERS AND BUFFERS
Xls_rpre_n rpre_n_l rpre_n_s vddl vls_rpre_n 0 sram_ls_control
Xbuf_rpre_n rpre_n rpre_n_s vbuf_rpre_n 0 @BUF_RPRE_N@
Xls_wpre_n wpre_n_l wpre_n_s vddl vls_wpre_n 0 sram_ls_control
Xbuf_wpre_n wpre_n wpre_n_s vbuf_wpre_n 0 @BUF_WPRE_N@
Xls_wden wden_l wden_s vddl vls_wden 0 sram_ls_control
Xbuf_wden wden wden_s vbuf_wden 0 @BUF_WDEN@
Xls_sae sae_l sae_s vddl vls_sae 0 sram_ls_control
Xbuf_sae sae sae_s vbuf_sae 0 @BUF_SAE@
Xls_wwl_en wwl_en_l wwl_en_s vddl vls_wwl_en 0 sram_ls_control
Xbuf_wwl_en wwl_en wwl_en_s vbuf_wwl_en 0 @BUF_WWL_EN@
Xls_rwl_en rwl_en_l rwl_en_s vddl vls_rwl_en 0 sram_ls_control
Xbuf_rwl_en rwl_en rwl_en_s vbuf_rwl_en 0 @BUF_RWL_EN@

* COLUMN LOADS
* Bit lines are held at VDD, so the precharge gates take no channel current. The write
* drivers see 20 fF lines and D alternating by column. The sense amplifiers decide on a
* fixed 0.2 V split, as in the control delay deck.
Vrbl_low rbl_low 0 {vdd - 0.2}
.include ROOT/build/checks/control_power/columns.spice
Cw_rpre_n rpre_n 0 9f
Cw_wpre_n wpre_n 0 9f
Cw_wden wden 0 9f
Cw_sae sae 0 9f

* DECODER FOR THE WORD-LINE ENABLES, WORD 0 SELECTED, 25 FF ON EVERY WORD LINE
Xdecoder
+ 0 0 0 0 wwl_en rwl_en wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11
+ wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13
+ rwl14 rwl15 pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3 vload 0 sram_decoder
Cwwl0 wwl0 0 25f
Crwl0 rwl0 0 25f
Cpa0 pa0 0 8f
Cpb0 pb0 0 8f

.tran 5p {4n + width}
.control
run
let t_in = 1.025n
let t_out = 1.025n + @WIDTH@
foreach name rpre_n wpre_n wden sae wwl_en rwl_en
  meas tran q_ls integ i(vls_$name) from=0.5n to=$&t_out+2n
  meas tran q_buf integ i(vbuf_$name) from=0.5n to=$&t_out+2n
  meas tran rise when v($name)=@VDD@/2 rise=1
  meas tran fall when v($name)=@VDD@/2 fall=1
  meas tran least min v($name) from=1n to=$&t_out+1n
  meas tran most max v($name) from=1n to=$&t_out+1n
  let ls_fc = -1e15*q_ls
  let buf_fc = -1e15*q_buf
  let first_ps = 1e12*(@LOW@*fall + (1 - @LOW@)*rise - t_in)
  let second_ps = 1e12*(@LOW@*rise + (1 - @LOW@)*fall - t_out)
  echo "CORNER $name ls_fc $&ls_fc buf_fc $&buf_fc first_ps $&first_ps second_ps $&second_ps min_v $&least max_v $&most"
end
.endc
.end
