* sa_kick: drop of the high read bit line when sram_sa decides, in the macro's read windows

* READ WINDOWS
* As in sa_offset: counts of 1 ns from the accepting edge, slow mode below 1 V.
.param slow={vdd < 1.0 ? 1 : 0}
.param t_sae_on={slow ? 2.5n : 1n}
.param t_sae_off={slow ? 4.5n : 2n}
.param t_split={t_sae_on - 0.25n}
.param edge=30p
.csparam tstop={slow ? 6n : 3n}
.csparam tsae_off={slow ? 4.5n : 2n}

* The split at SAE is 300 mV, the least split of a solid word at 0.8 V in slow mode. The line
* loads and control nets are those of sa_offset.
.csparam split=0.3
.param cwire=16.5f
.param ccells=7.3f
.param c_rpre={15*3.5f + 9f}
.param c_sae={15*12.2f + 9f}

.option method=gear reltol=1e-4 noopiter

* SUPPLIES
VDD VDD 0 {vdd}
VDDL VDDL 0 {vddl}

* DEVICE UNDER TEST AND LOAD
* The amplifier and the precharge take VDD through sources of their own, and SAE through a
* 0 V source, so that the column's charge a read can be told apart.
VDDSA VDD_SA 0 {vdd}
VSAEPIN SAE SAE_PIN 0
XSA RBL RBLB SAE_PIN DOUT VDD_SA 0 sram_sa
XLS DOUT DOUT_L VDD VDDL 0 sram_ls
XINV DOUT_LB DOUT_L VDDL 0 sg13g2_inv_1

* SENSE ENABLE AND READ PRECHARGE, AS IN THE TOP NETLIST
VSAE SAE_SRC 0 pwl(0 0 {t_sae_on} 0 {t_sae_on + edge} {vddl} {t_sae_off} {vddl} {t_sae_off + edge} 0)
XSSAE SAE_L SAE_SRC VDDL 0 sg13g2_buf_1
XLSSAE SAE_L SAE_S VDDL VDD 0 sram_ls_control
XBSAE SAE SAE_S VDD 0 sg13g2_buf_8
CSAE SAE 0 {c_sae}
VRPRE RPRE_SRC 0 pwl(0 0 {edge} {vddl} {t_sae_off} {vddl} {t_sae_off + edge} 0)
XSRPRE RPRE_L RPRE_SRC VDDL 0 sg13g2_buf_1
XLSRPRE RPRE_L RPRE_S VDDL VDD 0 sram_ls_control
XBRPRE RPRE_N RPRE_S VDD 0 sg13g2_buf_4
CRPRE RPRE_N 0 {c_rpre}
VWPRE WPRE_N 0 0
VDDPRE VDD_PRE 0 {vdd}
XPRE RPRE_N WPRE_N WBL WBLB RBL RBLB VDD_PRE sram_precharge

* COLUMN LOAD
CWRBL RBL 0 {cwire + ccells}
CWRBLB RBLB 0 {cwire + ccells}
CWWBL WBL 0 {cwire}
CWWBLB WBLB 0 {cwire}

* SPLIT, COUPLED AFTER THE PRECHARGE IS OFF
* The gains are set per read, 17 times the split at the line's load.
VUNIT UNIT 0 pwl(0 0 {t_split} 0 {t_split + 50p} 1)
ESRBL SRBL 0 UNIT 0 0
ESRBLB SRBLB 0 UNIT 0 0
CCRBL SRBL RBL 2f
CCRBLB SRBLB RBLB 2f

.ic v(dout)=0 v(xsa.doutb)={vdd}

* kick_mv is the largest fall of the line that stays high from its level as SAE starts (10% of
* VDD) over the SAE window, for either sign of the split, and split_mv the smaller split as SAE
* starts. charge_fc is the charge that a read draws from VDD from its accepting edge to
* the next: the amplifier's own, its SAE pin's while SAE rises and the read pair's precharge.
.control
save v(vdd) v(sae) v(rbl) v(rblb) v(dout) i(vddsa) i(vsaepin) i(vddpre)
let kick = 0
let seen_least = 10
let charge = 0
let wrong = 0
let gain = -17 * split
let k = 0
while k < 2
  if k = 0
    alter @esrblb[gain] = $&gain
  else
    alter @esrblb[gain] = 0
    alter @esrbl[gain] = $&gain
  end
  tran 2p $&tstop 0 100p
  let tenth = v(vdd)[0] / 10
  meas tran tstart when v(sae)=$&tenth rise=1
  if k = 0
    let high = v(rbl)
    let low = v(rblb)
  else
    let high = v(rblb)
    let low = v(rbl)
  end
  meas tran level find high at=$&tstart
  meas tran lowest min high from=$&tstart to=$&tsae_off
  meas tran low_start find low at=$&tstart
  meas tran q_sa integ i(vddsa) from=0 to=$&tstop
  meas tran q_sae integ i(vsaepin) from=0 to=$&tsae_off
  meas tran q_pre integ i(vddpre) from=0 to=$&tstop
  if level - lowest > kick
    let kick = level - lowest
  end
  if level - low_start < seen_least
    let seen_least = level - low_start
  end
  if q_sae - q_sa - q_pre > charge
    let charge = q_sae - q_sa - q_pre
  end
  let last = length(time) - 1
  let decided = v(dout)[last] > v(vdd)[last] / 2
  if decided = k
    let wrong = wrong + 1
  end
  destroy all
  let k = k + 1
end
let kick_mv = 1000 * kick
let split_mv = 1000 * seen_least
let charge_fc = 1e15 * charge
echo "kick_mv = $&kick_mv"
echo "split_mv = $&split_mv"
echo "charge_fc = $&charge_fc"
echo "wrong_reads = $&wrong"
.endc
.end
