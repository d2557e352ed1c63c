* sa_offset: input offset of sram_sa by successive approximation on the read bit-line split

.param vsplit=0
.param vcm={vdd-0.05}

* Slow mode (VDD under 1 V) is given a longer sense window because the latch regenerates slowly there.
.param sae_width={vdd < 1.0 ? 2.5n : 0.9n}

* SUPPLIES
VDD VDD 0 {vdd}
VDDL VDDL 0 {vddl}

* READ BIT LINES
VRBL RBL_SRC 0 {vcm+vsplit/2}
VRBLB RBLB_SRC 0 {vcm-vsplit/2}
RRBL RBL_SRC RBL 5k
RRBLB RBLB_SRC RBLB 5k
CRBL RBL 0 15f
CRBLB RBLB 0 15f

* SENSE ENABLE
VSAE SAE_SRC 0 pulse(0 {vdd} 0.3n 30p 30p {sae_width} 10n)
XB1 SAE_BUF SAE_SRC VDD 0 sg13g2_buf_1
XB2 SAE SAE_BUF VDD 0 sg13g2_buf_4

* DEVICE UNDER TEST AND LOAD
XSA RBL RBLB SAE DOUT VDD 0 sram_sa
XLS DOUT DOUT_L VDD VDDL 0 sram_ls
XINV DOUT_LB DOUT_L VDDL 0 sg13g2_inv_1

* The output latch is bistable at the operating point, so it is cleared before every decision.
.ic v(dout)=0 v(xsa.doutb)={vdd}

.control
let split = 0
let step = 0.064
let k = 0
while k < 8
  alterparam vsplit = $&split
  reset
  * A 5 ps step limit gives the 3 sigma offset of 2 ps steps within 0.1 mV at a third of
  * the time; 20 ps moved it by 4 mV.
  tran 2p 3.6n 0 5p
  let last = length(time) - 1
  let decided = v(dout)[last]
  let vddnow = v(vdd)[last]
  if decided > vddnow / 2
    let split = split - step
  else
    let split = split + step
  end
  let step = step / 2
  destroy all
  let k = k + 1
end

* A result at the end of the range means the decision never flipped.
let offset = split * 1000
if abs(offset) < 127
  echo "offset_mv = $&offset"
else
  echo "sa_offset: no flip within the search range, last split $&offset mV"
end
.endc
.end
