* sram9t_cell: read-decoupled 9T bit cell
.subckt sram9t_cell WBL WBLB RBL RBLB WWL RWL VDD VSS

* LATCH
XP1 Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u    $ minimum width and long channel: a weak pull-up keeps write trip above 150 mV at sf 0 C with mismatch
XP2 QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ matched to XP1
XN1 Q QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u    $ twice the pull-up for a centred trip point
XN2 QB Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ matched to XN1

* WRITE ACCESS
XN3 WBL WWL Q VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ two to one over the pull-up for write trip at 0.9 V
XN4 WBLB WWL QB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ matched to XN3

* READ STACK
XN5 RBLB Q X VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u     $ sets read current, gate load on Q only
XN6 RBL QB X VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ matched to XN5
XN7 X RWL VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u      $ shared footer, twice the stack device so it drops little
.ends sram9t_cell
