* sram_sa: StrongARM sense amplifier with a set-reset output latch, one read column
.subckt sram_sa RBL RBLB SAE DOUT VDD VSS

* INPUT PAIR AND TAIL
XN1 INTL RBL TAIL VSS sg13_lv_nmos w=4u l=0.18u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   $ 0.72 um2 for offset
XN2 INTR RBLB TAIL VSS sg13_lv_nmos w=4u l=0.18u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XN0 TAIL SAE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* LATCH
XN3 SETB RSTB INTL VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XN4 RSTB SETB INTR VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XP3 SETB RSTB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XP4 RSTB SETB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* RESET
XP1 INTL SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XP2 INTR SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XP5 SETB SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XP6 RSTB SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* OUTPUT DRIVE
* SETB and RSTB see only gates that are off or share one state in reset. A gate whose channel follows
* the held output would load one side more and add an offset that depends on the previous read.
XP7 SET SETB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XN5 SET SETB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XP8 RST RSTB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XN6 RST RSTB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XN7 DOUT RST VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XN9 DOUTB SET VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u

* KEEPER
XP10 DOUT DOUTB VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XN8 DOUT DOUTB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XP12 DOUTB DOUT VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XN10 DOUTB DOUT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends sram_sa
