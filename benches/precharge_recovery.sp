precharge_recovery: read-line pair of sram_precharge back to VDD after a full-swing read

.param t_fall=0.2n
.param edge=30p
.param tstop=2.2n
.csparam tstop={tstop}

* The lines carry what the extracted array puts on them (about 30 fF on a read line, 17 fF on
* a write line). RPRE_N is loaded as in the macro, where one sg13g2_buf_4 drives the gates of
* all 16 columns and their wire.
.param c_read=30f
.param c_write=17f
.param c_rpre={15*3.5f + 9f}

.option method=gear reltol=1e-4

* SUPPLY
VDD VDD 0 {vdd}

* DEVICE UNDER TEST
XPRE RPRE_N WPRE_N WBL WBLB RBL RBLB VDD sram_precharge
CRBL RBL 0 {c_read}
CRBLB RBLB 0 {c_read}
CWBL WBL 0 {c_write}
CWBLB WBLB 0 {c_write}

* CONTROLS THROUGH KIT BUFFERS
* The write precharge stays on, as it does during a read.
VRPRE RPRE_SRC 0 pwl(0 {vdd} {t_fall} {vdd} {t_fall + edge} 0)
XBRPRE RPRE_N RPRE_SRC VDD 0 sg13g2_buf_4
CRPRE RPRE_N 0 {c_rpre}
XBWPRE WPRE_N 0 VDD 0 sg13g2_buf_2

* READ STACK
* A cell's read stack holds RBL at 0 V and is released by a buffered read word line on the
* same edge as RPRE_N, so the precharge also fights the tail of the read current.
VRWL RWL_SRC 0 pwl(0 {vdd} {t_fall} {vdd} {t_fall + edge} 0)
XBRWL RWL RWL_SRC VDD 0 sg13g2_buf_2
XNREAD RBL RWL 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1

.ic v(rbl)=0 v(rblb)={vdd} v(wbl)={vdd} v(wblb)={vdd}

* recovery_ns runs from RPRE_N's 50% point to the last time that either read line is more than
* 10% of VDD below VDD or from the other line. It is printed only if both lines are still in that
* band at the end of the run.
.control
save v(vdd) v(rpre_n) v(rbl) v(rblb)
tran 1p $&tstop
let supply = v(vdd)[0]
let half_supply = supply / 2
let band = supply / 10
meas tran t_rpre when v(rpre_n)=$&half_supply fall=1
* ngspice has no element-wise max, so max(a, b) is written as (a + b + abs(a - b)) / 2.
let below_rbl = supply - v(rbl)
let below_rblb = supply - v(rblb)
let split = abs(v(rbl) - v(rblb))
let below = (below_rbl + below_rblb + abs(below_rbl - below_rblb)) / 2
let worst = (below + split + abs(below - split)) / 2
meas tran t_ready when worst=$&band fall=last
let last = length(time) - 1
if worst[last] < band
  let recovery_ns = 1e9 * (t_ready - t_rpre)
  echo "recovery_ns = $&recovery_ns"
else
  echo "the read lines are not back to VDD at the end of the run"
end
.endc
.end
