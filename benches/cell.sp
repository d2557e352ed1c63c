sram9t_cell hold SNM and write trip

.param side=0

* SUPPLIES AND BIT LINES
* Each bit-line source carries a dc value for the butterfly sweeps and a pwl for the write sweep.
vsup vdd 0 {vdd}
vrbl rbl 0 {vdd}
vrblb rblb 0 {vdd}
vrwl rwl 0 dc {vdd} pwl(0 0 1u 0)
vwwl wwl 0 dc 0 pwl(0 0 1n 0 1.1n {vdd})
vwbl wbl 0 dc {vdd} pwl(0 {vdd} 1.5n {vdd} 1.6n {vdd*(1-side)} 3n {vdd*(1-side)} 3.1n {vdd} 5n {vdd} 105n {vdd*side})
vwblb wblb 0 dc {vdd} pwl(0 {vdd} 1.5n {vdd} 1.6n {vdd*side} 3n {vdd*side} 3.1n {vdd} 5n {vdd} 105n {vdd*(1-side)})

* CELL
xc wbl wblb rbl rblb wwl rwl vdd 0 sram9t_cell

* LOOP BREAKERS
* The 1e15 ohm leg leaves a node to the latch and the 1 milliohm leg forces it, so one cell gives both half-cell curves.
vfq fq 0 0
rfq fq xc.q 1e15
vfqb fqb 0 0
rfqb fqb xc.qb 1e15

.control
set wr_singlescale
set wr_vecnames

* WRITE TRIP, Q SIDE
tran 0.1n 105n 5n
wrdata wtv_q.dat v(wbl) v(xc.q) v(xc.qb)

* WRITE TRIP, QB SIDE
alterparam side=1
reset
tran 0.1n 105n 5n
wrdata wtv_qb.dat v(wblb) v(xc.qb) v(xc.q)

* BUTTERFLY
op
let top = v(vdd)
set top = "$&top"
alter rfq 1m
dc vfq 0 $top 1m
wrdata snm_q.dat v(xc.q) v(xc.qb)
alter rfq 1e15
alter rfqb 1m
dc vfqb 0 $top 1m
wrdata snm_qb.dat v(xc.qb) v(xc.q)
.endc

.end
