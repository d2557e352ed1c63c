* sa_offset: input offset of sram_sa on floating read bit lines, by successive approximation

.param vsplit=0

* The decision is read at the end of the SAE pulse that the sequencer gives: one count in fast
* mode and two in slow mode (VDD under 1 V), where the latch regenerates slowly. A split too
* small to regenerate within that time counts against the offset.
.param sae_width={vdd < 1.0 ? 1.9n : 0.95n}
.csparam tstop={0.7n + sae_width}

* The split is coupled onto the floating lines through 2 fF, which carries about a twentieth
* of the step at the line's load. The figure is the split measured at SAE, so the coupling
* ratio only scales the search.
.param couple=20
.param step_rbl={couple*min(vsplit, 0)}
.param step_rblb={-couple*max(vsplit, 0)}

* Bit-line wire: 14.6 to 15.7 fF on the read bit lines of the extracted array (signoff extract of
* sram_array, ground and coupling together) and the 1.5 fF periphery estimate of
* sram_periphery_wires. The cells below are the schematic's, so their devices are not counted twice.
.param cwire=16.5f

* SUPPLIES
VDD VDD 0 {vdd}
VDDL VDDL 0 {vddl}

* PRECHARGE
VPRE PRE_SRC 0 pwl(0 0 0.3n 0 0.35n {vdd})
XBPRE PRE_N PRE_SRC VDD 0 sg13g2_buf_8
XPRE PRE_N WBL WBLB RBL RBLB VDD sram_precharge

* COLUMN LOAD
* Sixteen cells with both word lines low, holding a checkerboard, and the wire estimate
VOFF WORD_OFF 0 0
XC0 WBL WBLB RBL RBLB WORD_OFF WORD_OFF VDD 0 sram9t_cell
XC1 WBL WBLB RBL RBLB WORD_OFF WORD_OFF VDD 0 sram9t_cell
XC2 WBL WBLB RBL RBLB WORD_OFF WORD_OFF VDD 0 sram9t_cell
XC3 WBL WBLB RBL RBLB WORD_OFF WORD_OFF VDD 0 sram9t_cell
XC4 WBL WBLB RBL RBLB WORD_OFF WORD_OFF VDD 0 sram9t_cell
XC5 WBL WBLB RBL RBLB WORD_OFF WORD_OFF VDD 0 sram9t_cell
XC6 WBL WBLB RBL RBLB WORD_OFF WORD_OFF VDD 0 sram9t_cell
XC7 WBL WBLB RBL RBLB WORD_OFF WORD_OFF VDD 0 sram9t_cell
XC8 WBL WBLB RBL RBLB WORD_OFF WORD_OFF VDD 0 sram9t_cell
XC9 WBL WBLB RBL RBLB WORD_OFF WORD_OFF VDD 0 sram9t_cell
XC10 WBL WBLB RBL RBLB WORD_OFF WORD_OFF VDD 0 sram9t_cell
XC11 WBL WBLB RBL RBLB WORD_OFF WORD_OFF VDD 0 sram9t_cell
XC12 WBL WBLB RBL RBLB WORD_OFF WORD_OFF VDD 0 sram9t_cell
XC13 WBL WBLB RBL RBLB WORD_OFF WORD_OFF VDD 0 sram9t_cell
XC14 WBL WBLB RBL RBLB WORD_OFF WORD_OFF VDD 0 sram9t_cell
XC15 WBL WBLB RBL RBLB WORD_OFF WORD_OFF VDD 0 sram9t_cell
CWRBL RBL 0 {cwire}
CWRBLB RBLB 0 {cwire}
CWWBL WBL 0 {cwire}
CWWBLB WBLB 0 {cwire}

* SPLIT, COUPLED AFTER THE PRECHARGE IS OFF
VSRBL SRBL 0 pwl(0 0 0.45n 0 0.5n {step_rbl})
VSRBLB SRBLB 0 pwl(0 0 0.45n 0 0.5n {step_rblb})
CCRBL SRBL RBL 2f
CCRBLB SRBLB RBLB 2f

* SENSE ENABLE
VSAE SAE_SRC 0 pulse(0 {vdd} 0.6n 30p 30p {sae_width} 10n)
XB1 SAE_BUF SAE_SRC VDD 0 sg13g2_buf_1
XB2 SAE SAE_BUF VDD 0 sg13g2_buf_4

* DEVICE UNDER TEST AND LOAD
XSA RBL RBLB SAE DOUT VDD 0 sram_sa
XLS DOUT DOUT_L VDD VDDL 0 sram_ls
XINV DOUT_LB DOUT_L VDDL 0 sg13g2_inv_1

* Every latch is bistable at the operating point, so each gets a defined start.
.ic v(dout)=0 v(xsa.doutb)={vdd}
.ic v(xc0.q)={vdd} v(xc0.qb)=0 v(xc1.q)=0 v(xc1.qb)={vdd} v(xc2.q)={vdd} v(xc2.qb)=0 v(xc3.q)=0 v(xc3.qb)={vdd}
.ic v(xc4.q)={vdd} v(xc4.qb)=0 v(xc5.q)=0 v(xc5.qb)={vdd} v(xc6.q)={vdd} v(xc6.qb)=0 v(xc7.q)=0 v(xc7.qb)={vdd}
.ic v(xc8.q)={vdd} v(xc8.qb)=0 v(xc9.q)=0 v(xc9.qb)={vdd} v(xc10.q)={vdd} v(xc10.qb)=0 v(xc11.q)=0 v(xc11.qb)={vdd}
.ic v(xc12.q)={vdd} v(xc12.qb)=0 v(xc13.q)=0 v(xc13.qb)={vdd} v(xc14.q)={vdd} v(xc14.qb)=0 v(xc15.q)=0 v(xc15.qb)={vdd}

.control
let split = 0
let step = 0.064
let k = 0
* measured split of the last decision each way
let above = 1
let below = -1
let found_above = 0
let found_below = 0
while k < 7
  alterparam vsplit = $&split
  reset
  tran 2p $&tstop 0 5p
  let half = v(vdd)[0] / 2
  meas tran tsae when v(sae)=$&half rise=1
  let sensed = v(rbl) - v(rblb)
  meas tran seen find sensed at=$&tsae
  let last = length(time) - 1
  let decided = v(dout)[last]
  let vddnow = v(vdd)[last]
  if decided > vddnow / 2
    let above = seen
    let found_above = 1
    let split = split - step
  else
    let below = seen
    let found_below = 1
    let split = split + step
  end
  let step = step / 2
  destroy all
  let k = k + 1
end

* A search that never saw both decisions has no flip in its range.
if found_above * found_below > 0
  let offset = 500 * (above + below)
  echo "offset_mv = $&offset"
else
  echo "sa_offset: no flip within the search range"
end
.endc
.end
