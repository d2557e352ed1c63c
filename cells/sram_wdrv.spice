* sram_wdrv: one column, tri-state write drivers
.subckt sram_wdrv D WDEN WBL WBLB VDD VSS

* LOCAL INVERSIONS
XP1 DN D VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u   $ local complement of D, twice the NMOS
XN1 DN D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ half the PMOS, local inversion of D
XP2 ENN WDEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ drives the two stacked PMOS gates
XN2 ENN WDEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ half the PMOS

* D ONTO WBLB, INVERTED
XP3 PB D VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ pull-up of WBLB, only restores the line after precharge
XP4 WBLB ENN PB VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ series enable, same width as XP3
XN3 WBLB WDEN NB VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u   $ two in series must pull the line under the cell's trip at 0.9 V
XN4 NB D VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u   $ matched to XN3

* DN ONTO WBL, SO WBL FOLLOWS D
XP5 PA DN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ matched to XP3
XP6 WBL ENN PA VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ matched to XP4
XN5 WBL WDEN NA VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u   $ matched to XN3
XN6 NA DN VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u   $ matched to XN4
.ends sram_wdrv
