* SA bench loads hand check: 16 cells on a read line, one column's gates on RPRE_N and SAE
.lib cornerMOSlv.lib mos_CORNER
.temp TEMP
.include ROOT/cells/sram9t_cell.spice
.include ROOT/cells/sram_precharge.spice
.include ROOT/cells/sram_sa.spice

.param vdd=@VDD@

VDD VDD 0 {vdd}

* CELLS ON THE READ LINES
* Both lines fall 0.4 V from VDD with the word lines low, checkerboard data.
VR RBL 0 pwl(0 {vdd} 0.2n {vdd} 1.2n {vdd-0.4})
VRB RBLB 0 pwl(0 {vdd} 0.2n {vdd} 1.2n {vdd-0.4})
VW WBL 0 {vdd}
VWB WBLB 0 {vdd}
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

* ONE COLUMN ON THE CONTROL NETS
VP P 0 pwl(0 0 0.1n 0 0.3n {vdd})
VS S 0 pwl(0 0 0.1n 0 0.3n {vdd})
XPRE P 0 PWBL PWBLB PRBL PRBLB VDD sram_precharge
CPR PRBL 0 30f
CPRB PRBLB 0 30f
VA A 0 {vdd}
VB B 0 {vdd-0.1}
XSA A B S DOUT VDD 0 sram_sa

.ic v(xc0.q)={vdd} v(xc0.qb)=0
.ic v(xc1.q)=0 v(xc1.qb)={vdd}
.ic v(xc2.q)={vdd} v(xc2.qb)=0
.ic v(xc3.q)=0 v(xc3.qb)={vdd}
.ic v(xc4.q)={vdd} v(xc4.qb)=0
.ic v(xc5.q)=0 v(xc5.qb)={vdd}
.ic v(xc6.q)={vdd} v(xc6.qb)=0
.ic v(xc7.q)=0 v(xc7.qb)={vdd}
.ic v(xc8.q)={vdd} v(xc8.qb)=0
.ic v(xc9.q)=0 v(xc9.qb)={vdd}
.ic v(xc10.q)={vdd} v(xc10.qb)=0
.ic v(xc11.q)=0 v(xc11.qb)={vdd}
.ic v(xc12.q)={vdd} v(xc12.qb)=0
.ic v(xc13.q)=0 v(xc13.qb)={vdd}
.ic v(xc14.q)={vdd} v(xc14.qb)=0
.ic v(xc15.q)=0 v(xc15.qb)={vdd}

.control
tran 5p 1.2n
meas tran q_cells integ i(vr) from=0.2n to=1.2n
meas tran q_rpre integ i(vp) from=0 to=1.2n
meas tran q_sae integ i(vs) from=0 to=1.2n
meas tran i_cells find i(vr) at=0.15n
let cells_ff = q_cells / 0.4 * 1e15
let rpre_ff = -q_rpre / @VDD@ * 1e15
let sae_ff = -q_sae / @VDD@ * 1e15
let leak_na = -i_cells * 1e9
echo "CORNER cells_ff $&cells_ff rpre_ff $&rpre_ff sae_ff $&sae_ff leak_na $&leak_na"
.endc
.end
