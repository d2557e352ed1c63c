sram_ls delay: logic rail up to the macro rail and back, each into a gate and its wire

.param tstop=6n
.option klu method=gear reltol=1e-3

* SUPPLIES
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}

* UP: VDDL TO VDD, AS FOR THE ADDRESS AND DATA
Vin_up s_up 0 pwl(0 0 1n 0 1.05n {vddl} 3.5n {vddl} 3.55n 0)
Xb_up in_up s_up vddl 0 sg13g2_buf_2
Xup in_up out_up vddl vdd 0 sram_ls
Xl_up load_up out_up vdd 0 sg13g2_inv_1
Cw_up out_up 0 5f

* DOWN: VDD TO VDDL, AS FOR THE READ DATA
Vin_down s_down 0 pwl(0 0 1n 0 1.05n {vdd} 3.5n {vdd} 3.55n 0)
Xb_down in_down s_down vdd 0 sg13g2_buf_2
Xdown in_down out_down vdd vddl 0 sram_ls
Xl_down load_down out_down vddl 0 sg13g2_inv_1
Cw_down out_down 0 5f

.tran 5p {tstop} 0 20p

.meas tran up_rise trig v(in_up) val={vddl/2} rise=1 targ v(out_up) val={vdd/2} rise=1
.meas tran up_fall trig v(in_up) val={vddl/2} fall=1 targ v(out_up) val={vdd/2} fall=1
.meas tran down_rise trig v(in_down) val={vdd/2} rise=1 targ v(out_down) val={vddl/2} rise=1
.meas tran down_fall trig v(in_down) val={vdd/2} fall=1 targ v(out_down) val={vddl/2} fall=1
.meas tran delay_ns param='max(max(up_rise, up_fall), max(down_rise, down_fall)) * 1e9'
.end
