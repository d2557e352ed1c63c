* sram_ls: cross-coupled level shifter from VDDI to VDDO, non-inverting
.subckt sram_ls IN OUT VDDI VDDO VSS

* INPUT INVERTER
XP0 INB IN VDDI VDDI sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u   $ input complement, small load on the driving rail
XN0 INB IN VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u   $ pairs XP0, switches with IN at 0.9 V

* PULL-DOWNS
XN1 OB IN VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u   $ four times the load PMOS, so a 0.9 V gate wins against 1.32 V at sf 0 C
XN2 O INB VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u   $ matched to XN1

* CROSS-COUPLED LOADS
XP1 OB O VDDO VDDO sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ weak latch PMOS, overpowered by the pull-downs
XP2 O OB VDDO VDDO sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ matched to XP1

* OUTPUT INVERTER
XP3 OUT OB VDDO VDDO sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ output edge into a few gates and wire within 0.25 ns
XN3 OUT OB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ half the PMOS for a centred trip
.ends sram_ls
