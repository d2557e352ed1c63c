* sa_offset: input offset of sram_sa on floating read bit lines, in the macro's read windows

* READ WINDOWS
* Counts of 1 ns from the accepting edge, slow mode below 1 V as in the sequencer. RPRE_N and
* SAE fall on the same edge, and the decision is read at the next accepting edge, after the
* output latch has held it with the precharge back on. The split is stepped a quarter count
* before SAE, because at ss, 0 C, 0.8 V RPRE_N reaches 90% of VDD only 0.85 ns after its edge.
.param slow={vdd < 1.0 ? 1 : 0}
.param t_sae_on={slow ? 2.5n : 1n}
.param t_sae_off={slow ? 4.5n : 2n}
.param t_split={t_sae_on - 0.25n}
.param edge=30p
.csparam tstop={slow ? 6n : 3n}

* Bit-line wire: 14.6 to 15.7 fF on the read bit lines of the extracted array (signoff extract of
* sram_array, ground and coupling together) and the 1.5 fF periphery estimate of
* sram_periphery_wires.
.param cwire=16.5f

* The 16 cells of a column hold their state with both word lines low, so they reach the read
* lines only through the drains of their read stacks. They are a capacitor of 7.3 fF a line,
* the charge that the 16 schematic cells of a checkerboard draw over the first 0.4 V of a
* line's fall (7.2 fF at tt, 1.2 V, 7.6 fF at ss, 0 C, 0.9 V and 7.4 fF at ff, 85 C, 1.32 V).
* Their leakage is under 15 nA a line at ff, 85 C and alike on both lines.
.param ccells=7.3f

* Gate load of the other 15 columns on each control net, from the charge that one column
* draws over a full swing at tt, 1.2 V: 3.5 fF on RPRE_N (read pair of sram_precharge) and
* 12.2 fF on SAE (tail and reset devices of sram_sa). The 9 fF is the control-net wire
* estimate of sram_periphery_wires.
.param c_rpre={15*3.5f + 9f}
.param c_sae={15*12.2f + 9f}

* A decision near the flip point is set by the solver's error, so steps follow a tight local
* error bound rather than a fixed limit. The operating point goes straight to gmin stepping,
* because plain Newton from zero fails on the kit buffers and costs 100 iterations first.
.option method=gear reltol=1e-4 noopiter

* SUPPLIES
VDD VDD 0 {vdd}
VDDL VDDL 0 {vddl}

* DEVICE UNDER TEST AND LOAD
* The kit draws mismatch in netlist order, so the amplifier comes first and keeps its draws
* whatever follows it.
XSA RBL RBLB SAE DOUT VDD 0 sram_sa
XLS DOUT DOUT_L VDD VDDL 0 sram_ls
XINV DOUT_LB DOUT_L VDDL 0 sg13g2_inv_1

* SENSE ENABLE, AS IN THE TOP NETLIST
VSAE SAE_SRC 0 pwl(0 0 {t_sae_on} 0 {t_sae_on + edge} {vddl} {t_sae_off} {vddl} {t_sae_off + edge} 0)
XSSAE SAE_L SAE_SRC VDDL 0 sg13g2_buf_1
XLSSAE SAE_L SAE_S VDDL VDD 0 sram_ls_control
XBSAE SAE SAE_S VDD 0 sg13g2_buf_8
CSAE SAE 0 {c_sae}

* READ PRECHARGE, AS IN THE TOP NETLIST
VRPRE RPRE_SRC 0 pwl(0 0 {edge} {vddl} {t_sae_off} {vddl} {t_sae_off + edge} 0)
XSRPRE RPRE_L RPRE_SRC VDDL 0 sg13g2_buf_1
XLSRPRE RPRE_L RPRE_S VDDL VDD 0 sram_ls_control
XBRPRE RPRE_N RPRE_S VDD 0 sg13g2_buf_4
CRPRE RPRE_N 0 {c_rpre}

* The write pair stays precharged through a read.
VWPRE WPRE_N 0 0
XPRE RPRE_N WPRE_N WBL WBLB RBL RBLB VDD sram_precharge

* COLUMN LOAD
CWRBL RBL 0 {cwire + ccells}
CWRBLB RBLB 0 {cwire + ccells}
CWWBL WBL 0 {cwire}
CWWBLB WBLB 0 {cwire}

* SPLIT, COUPLED AFTER THE PRECHARGE IS OFF
* About a twentieth of the step reaches the line through 2 fF. The search sets the two gains,
* so the netlist is expanded once for all decisions. The figure is the split measured at SAE,
* so the coupling ratio only scales the search.
VUNIT UNIT 0 pwl(0 0 {t_split} 0 {t_split + 50p} 1)
ESRBL SRBL 0 UNIT 0 0
ESRBLB SRBLB 0 UNIT 0 0
CCRBL SRBL RBL 2f
CCRBLB SRBLB RBLB 2f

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
while k < 7
  let gain_rbl = 0
  let gain_rblb = 0
  if split < 0
    let gain_rbl = 20 * split
  else
    let gain_rblb = -20 * split
  end
  alter @esrbl[gain] = $&gain_rbl
  alter @esrblb[gain] = $&gain_rblb
  tran 2p $&tstop 0 100p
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
