# Sense amplifier and level shifter

## Sense amplifier (sram_sa)

Every column has one `sram_sa` on VDD. It is a StrongARM latch with an NMOS input pair on the read bit lines, followed by two inverters and a set-reset latch that holds DOUT after SAE falls.

| Port | Direction | Function |
|---|---|---|
| RBL, RBLB | in | read bit lines, precharged to VDD |
| SAE | in | sense enable, active high, on VDD |
| DOUT | out | 1 when RBL stays above RBLB (the cell holds Q = 0) |
| VDD, VSS | supply | |

While SAE is low, four PMOS devices hold the latch outputs (SETB, RSTB) and the drains of the input pair (INTL, INTR) at VDD and the tail is off, so the amplifier draws no static current. When SAE rises, the side whose input is higher discharges first. If RBL wins, SETB falls, SET rises and pulls DOUTB low, and the keeper drives DOUT high. If RBLB wins, RST rises and pulls DOUT low directly. After SAE falls, SET and RST return low and the keeper holds DOUT.

| Device | W / L (um) | Note |
|---|---|---|
| XN1, XN2 input pair | 4 / 0.18 | 0.72 um2 each |
| XN0 tail | 4 / 0.13 | |
| XN3, XN4 latch NMOS | 2 / 0.13 | |
| XP3, XP4 latch PMOS | 2 / 0.13 | |
| XP1, XP2, XP5, XP6 reset | 0.5 / 0.13 | |
| XP7, XP8 / XN5, XN6 output inverters | 1.2 / 0.6 | |
| XN7, XN9 set and reset pull-downs | 1.2 / 0.13 | |
| XP10, XP12 / XN8, XN10 keeper | 0.7 / 0.3 | |

The input pair sets the offset. With a Pelgrom coefficient near 3.9 mV um, 0.72 um2 per device gives about 6.5 mV sigma for the pair. We took L = 0.18 um rather than a long, narrow device because the pair must still conduct hard with its gates near VDD at 0.9 V and the regeneration is already slow there.

The input pair loads each read bit line. The hand check gives 4.7 fF (tt, 1.2 V) with SAE low and 10.5 fF with SAE high and the latch resolved (strong inversion). The array designer must add this to the 15 to 20 fF of the line.

Only gates that are either off or in the same state during reset hang on SETB and RSTB. The output latch is therefore isolated from them by the two inverters. See the design notes below for the reason.

## Level shifter (sram_ls)

`sram_ls` is a cross-coupled PMOS level shifter. An inverter on VDDI makes the complement of IN, two NMOS pull-downs drive the cross-coupled PMOS loads on VDDO, and an output inverter on VDDO makes OUT follow IN. One cell serves both directions (VDD to VDDL for DOUT, VDDL to VDD for the sequencer's controls).

| Port | Function |
|---|---|
| IN | input on VDDI |
| OUT | output on VDDO, same polarity as IN |
| VDDI, VDDO, VSS | supplies |

| Device | W / L (um) |
|---|---|
| XP0 / XN0 input inverter | 0.6 / 0.4 |
| XN1, XN2 pull-downs | 1.2 / 0.13 |
| XP1, XP2 cross-coupled loads | 0.3 / 0.13 |
| XP3 / XN3 output inverter | 1 / 0.5 |

The pull-downs are four times the width of the loads, so they win with the input at 0.8 V against a 1.32 V output at sf and 0 C (weak NMOS, strong PMOS). No path conducts once the cell has switched, so only leakage is drawn.

## Measured figures

### Offset

The `sa_offset` bench places one `sram_sa` with 15 fF and 5 kohm on each read bit line, DOUT into one `sram_ls` on VDDL and a kit inverter, and SAE from a pulse on VDD through `sg13g2_buf_1` and `sg13g2_buf_4`. The common mode is 50 mV under VDD. Eight decisions of a successive-approximation search (64 mV first step, halved each time) give the signed split RBL - RBLB at which DOUT turns to 1, with a resolution of 0.5 mV. The output latch is cleared by `.ic` before every decision, and the amplifier resets itself while SAE is low.

The sense window is 0.9 ns at fast-mode supplies and 2.5 ns below 1.0 V (slow mode). The sequencer must give at least these windows.

Without mismatch (`signoff sim ... sa_offset --samples 0`, with `--at vdd=0.9` and `--at temp=0,85`), every corner gives 0.5 mV, except ss at 0.9 V with 1.5 mV. This is the resolution of the search around zero.

With mismatch (`signoff sim ... sa_offset --corner tt --at temp=27`, 30 samples):

| Row | Supply | Mean (mV) | Sigma (mV) | Mean - 3 sigma (mV) | Mean + 3 sigma (mV) |
|---|---|---|---|---|---|
| sa_offset_fast | 1.2 V | -2.3 | 11.0 | -35.3 | 30.7 |
| sa_offset_slow | 0.9 V | -2.3 | 11.1 | -36.3 | 30.0 |

The sigma is about 1.7 times that of the input pair alone, so the latch devices contribute a large share. The other corners have not been run with mismatch yet.

### Delay from SAE to DOUT

Hand check `benches/checks/run_sa_delay.sh` (ngspice with the kit `.spiceinit`, same load as the bench, 100 mV split, SAE at 50 % to DOUT at 50 %, DOUT starting from the opposite value):

| Corner | Temp (C) | VDD (V) | DOUT rising (ps) | DOUT falling (ps) |
|---|---|---|---|---|
| tt | 27 | 1.2 | 188 | 144 |
| ss | 0 | 0.9 | 696 | 565 |
| ff | 85 | 1.32 | 132 | 100 |

DOUT rises one stage later than it falls because the set path goes through DOUTB and the keeper.

### Level shifter

Hand check `benches/checks/run_ls_check.sh`, 5 fF and an `sg13g2_inv_1` on OUT, 20 ps input edges, IN at 50 % to OUT at 50 %. Leakage is the sum of the average VDDI and VDDO currents in both held states.

| Corner | Temp (C) | VDDI / VDDO (V) | Rise (ps) | Fall (ps) | Leakage (nA) |
|---|---|---|---|---|---|
| tt | 27 | 1.2 / 1.2 | 53 | 180 | 0.4 |
| tt | 27 | 0.9 / 1.32 | 75 | 234 | 0.4 |
| tt | 27 | 1.32 / 1.08 | 57 | 207 | 0.4 |
| tt | 27 | 0.8 / 1.32 | 127 | 356 | 0.4 |
| ss | 0 | 0.9 / 1.32 | 101 | 329 | 0.04 |
| ss | 0 | 1.32 / 1.08 | 69 | 263 | 0.03 |
| ss | 0 | 0.8 / 1.32 | 460 | 1019 | 0.04 |
| ff | 85 | 0.9 / 1.32 | 59 | 173 | 22 |
| ff | 85 | 1.32 / 1.08 | 48 | 162 | 20 |
| sf | 0 | 0.9 / 1.32 | 88 | 245 | 0.3 |
| sf | 0 | 1.32 / 1.08 | 53 | 198 | 0.2 |
| sf | 0 | 0.8 / 1.32 | 291 | 605 | 0.3 |
| fs | 85 | 0.9 / 1.32 | 70 | 231 | 4.2 |
| fs | 85 | 1.32 / 1.08 | 63 | 215 | 3.8 |

The falling output is the slow edge. It waits for the input inverter and then for the weak load PMOS to pull the internal node up. At tt and 1.2 V it is 180 ps, inside the 0.25 ns budget.

## Design notes

- **Offset that followed the previous read.** The first version drove a NAND set-reset latch directly from SETB and RSTB. The NMOS gate on the side holding DOUT = 0 had its channel formed and the other did not, so the two outputs saw different loads. The nominal offset was 37.5 mV at tt and changed sign with the held value. Inverters now buffer both outputs, and the offset is within the 0.5 mV resolution.
- **Direct pull-ups on DOUT.** A PMOS on DOUT gated by SETB gave 150 ps at tt, but its Miller coupling still depended on the held value and left a 7 mV hysteresis. It was removed, which costs about 40 ps on the rising edge.
- **Slow regeneration at 0.9 V.** At ss, 0 C and 0.9 V, VDD is close to the sum of the NMOS and PMOS thresholds. The latch then settles near mid-rail with both devices in weak inversion and regenerates slowly, and a 20 mV split needed about 1.2 ns. With a 0.8 ns window the search reported 60 mV of offset that was only unresolved decisions. Wider latch devices did not help, because the devices' own capacitance grows with them. The bench gives slow mode a 2.5 ns window, and the sequencer must do the same.
