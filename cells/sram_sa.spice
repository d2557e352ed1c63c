* sram_sa: StrongARM sense amplifier with a set-reset output latch, one read column
.subckt sram_sa RBL RBLB SAE DOUT VDD VSS

* INPUT PAIR AND TAIL
XN1 INTL RBL TAIL VSS sg13_lv_nmos w=2u l=0.18u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ 0.36 um2, its channel charge sets the lines' kickback
XN2 INTR RBLB TAIL VSS sg13_lv_nmos w=2u l=0.18u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ matched to XN1
XN0 TAIL SAE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   $ twice the pair, so the SAE edge rather than the tail sets the decision time

* LATCH
XN3 SETB RSTB INTL VSS sg13_lv_nmos w=3u l=0.26u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u   $ 0.78 um2, the largest mismatch share at 0.26 um2
XN4 RSTB SETB INTR VSS sg13_lv_nmos w=3u l=0.26u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u   $ matched to XN3
XP3 SETB RSTB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ latch PMOS, restores the winning side to VDD
XP4 RSTB SETB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   $ matched to XP3

* RESET
XP1 INTL SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ reset of INTL within the SAE low time
XP2 INTR SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ matched to XP1
XP5 SETB SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ reset of SETB high while SAE = 0
XP6 RSTB SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ matched to XP5

* OUTPUT DRIVE
* SETB and RSTB see only gates that are off or share one state in reset. A gate whose channel follows
* the held output would load one side more and add an offset that depends on the previous read.
XP7 SET SETB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u   $ isolating inverter, loads SETB evenly; 2 um cost 4.7 uA of VDD in the supply current bench
XN5 SET SETB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u   $ half the PMOS
XP8 RST RSTB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u   $ matched to XP7
XN6 RST RSTB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u   $ matched to XN5
XN7 DOUT RST VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u   $ resets DOUT low against the keeper, 4.8 times the keeper PMOS for a short fight at 0.8 V
XN9 DOUTB SET VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u   $ sets DOUT by pulling DOUTB low against the keeper

* KEEPER
XP10 DOUT DOUTB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ keeper, also the pull-up of a rising DOUT into the level shifter; 0.5 um fights XN7 and XN9 for less charge than 1 um and gives the same read access at tt and ss
XN8 DOUT DOUTB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ keeper pull-down, minimum width
XP12 DOUTB DOUT VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ matched to XP10
XN10 DOUTB DOUT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ matched to XN8
.ends sram_sa
