* sram_sa hand check: SAE to DOUT delay and read bit-line input capacitance
.lib cornerMOSlv.lib mos_CORNER
.temp TEMP
.include sg13g2_stdcell.spice
.include ROOT/cells/sram_sa.spice
.include ROOT/cells/sram_ls.spice

.param vdd=@VDD@ vddl=@VDDL@
.param vsplit=0.1 sae_dc=0

VDD VDD 0 {vdd}
VDDL VDDL 0 {vddl}
* The split changes sign after the first sense, so DOUT starts from the opposite value at the second.
VRBL RBL_SRC 0 pwl(0 {vdd-0.05-vsplit/2} 1.4n {vdd-0.05-vsplit/2} 1.5n {vdd-0.05+vsplit/2}) ac 1
VRBLB RBLB_SRC 0 pwl(0 {vdd-0.05+vsplit/2} 1.4n {vdd-0.05+vsplit/2} 1.5n {vdd-0.05-vsplit/2})
RRBL RBL_SRC RBL 5k
RRBLB RBLB_SRC RBLB 5k
CRBL RBL 0 15f
CRBLB RBLB 0 15f
VSAE SAE_SRC 0 pulse({sae_dc} {vdd} 0.3n 30p 30p 0.9n 2n)
XB1 SAE_BUF SAE_SRC VDD 0 sg13g2_buf_1
XB2 SAE SAE_BUF VDD 0 sg13g2_buf_4
XSA RBL RBLB SAE DOUT VDD 0 sram_sa
XLS DOUT DOUT_L VDD VDDL 0 sram_ls
XINV DOUT_LB DOUT_L VDDL 0 sg13g2_inv_1

.control
* delay, both polarities
alterparam vsplit = 0.1
reset
tran 1p 4n
meas tran t_sae when v(sae)=@VDD@/2 rise=2
meas tran t_out when v(dout)=@VDD@/2 rise=1 td=2n
let rise_ps = (t_out - t_sae) * 1e12
set rise = "$&rise_ps"
alterparam vsplit = -0.1
reset
tran 1p 4n
meas tran t_sae when v(sae)=@VDD@/2 rise=2
meas tran t_out when v(dout)=@VDD@/2 fall=1 td=2n
let fall_ps = (t_out - t_sae) * 1e12
echo "CORNER vdd @VDD@ delay_rise_ps $rise delay_fall_ps $&fall_ps"

* input capacitance of RBL, without the 15 fF line, SAE low and high
alterparam vsplit = 0
reset
ac lin 1 1meg 1meg
let cin_low = imag(i(vrbl)) / (2 * pi * 1e6) * -1e15 - 15
set low = "$&cin_low"
alterparam sae_dc = @VDD@
reset
ac lin 1 1meg 1meg
let cin_high = imag(i(vrbl)) / (2 * pi * 1e6) * -1e15 - 15
echo "CORNER vdd @VDD@ cin_sae_low_ff $low cin_sae_high_ff $&cin_high"
quit
.endc
.end
