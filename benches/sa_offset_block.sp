* sa_offset_block: input offset of sram_sa alone, one SAE pulse per decision, fast-mode window

* WINDOW
* SAE high from count 1 to 2 and the decision read at count 3, as in the fast mode of the macro.
* The line drivers let go a quarter count before SAE rises.
.param t_sae_on=1n
.param t_sae_off=2n
.param t_release={t_sae_on - 0.25n}
.param edge=30p

* Each read line carries the wire of the extracted array and the periphery estimate (16.5 fF)
* and the 16 cells of its column (7.3 fF), as in sa_offset. The other 15 columns load SAE with
* 12.2 fF each, plus the 9 fF control-net wire.
.param cline={16.5f + 7.3f}
.param c_sae={15*12.2f + 9f}
.csparam vdd_level={vdd}

* A decision near the flip point is set by the solver's error, so steps follow a tight
* local error bound.
.option method=gear reltol=1e-4 noopiter

* SUPPLIES
VDD VDD 0 {vdd}

* DEVICE UNDER TEST
* The kit draws mismatch in netlist order, so the amplifier comes first.
XSA RBL RBLB SAE DOUT VDD 0 sram_sa
* DOUT drives the input inverter of sram_ls and its wire.
CDOUT DOUT 0 3f

* SENSE ENABLE
VSAE SAE_SRC 0 pwl(0 0 {t_sae_on} 0 {t_sae_on + edge} {vdd} {t_sae_off} {vdd} {t_sae_off + edge} 0)
XBSAE1 SAE_S SAE_SRC VDD 0 sg13g2_buf_1
XBSAE8 SAE SAE_S VDD 0 sg13g2_buf_8
CSAE SAE 0 {c_sae}

* READ LINES
* Each line is held by a kit tri-state buffer on a supply of its own, VDD on the line that
* stays high and VDD minus the split on the other, and floats once TE_B rises. The search
* changes only the two supplies, so the netlist is expanded once for all decisions.
VLINE LINE_OFF 0 pwl(0 0 {t_release} 0 {t_release + edge} {vdd})
VSRBL SUP_RBL 0 {vdd}
VSRBLB SUP_RBLB 0 {vdd}
XDRBL RBL SUP_RBL LINE_OFF SUP_RBL 0 sg13g2_ebufn_2
XDRBLB RBLB SUP_RBLB LINE_OFF SUP_RBLB 0 sg13g2_ebufn_2
CRBL RBL 0 {cline}
CRBLB RBLB 0 {cline}

* The output latch is bistable at the operating point, so it gets a defined start.
.ic v(dout)=0 v(xsa.doutb)={vdd}

.control
save v(vdd) v(sae) v(rbl) v(rblb) v(dout)
let split = 0
let step = 0.064
let k = 0
* measured split of the last decision each way
let above = 1
let below = -1
let found_above = 0
let found_below = 0
while k < 8
  let level_rbl = vdd_level
  let level_rblb = vdd_level
  if split < 0
    let level_rbl = vdd_level + split
  else
    let level_rblb = vdd_level - split
  end
  alter vsrbl dc = $&level_rbl
  alter vsrblb dc = $&level_rblb
  tran 2p 3n 0 100p
  let half = vdd_level / 2
  meas tran tsae when v(sae)=$&half rise=1
  let sensed = v(rbl) - v(rblb)
  meas tran seen find sensed at=$&tsae
  let last = length(time) - 1
  let decided = v(dout)[last]
  if decided > half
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
  echo "sa_offset_block: no flip within the search range"
end
.endc
.end
