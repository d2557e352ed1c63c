* sram_precharge: one column, read and write bit-line pairs on their own controls
.subckt sram_precharge RPRE_N WPRE_N WBL WBLB RBL RBLB VDD

* READ PAIR
XP1 RBL RPRE_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ 30 fF back to VDD within the count between SAE and the next read at ss
XP2 RBLB RPRE_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ matched to XP1
XP3 RBL RPRE_N RBLB VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ equaliser, the pair must match to a few mV before SAE

* WRITE PAIR
XP4 WBL WPRE_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ full-swing write lines need the same recovery
XP5 WBLB WPRE_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ matched to XP4
XP6 WBL WPRE_N WBLB VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ equaliser of the write pair
.ends sram_precharge
