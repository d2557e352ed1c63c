* sram_ls_control: cross-coupled level shifter from the logic rail to the macro rail for the array's controls
.subckt sram_ls_control IN OUT VDDI VDDO VSS

* INPUT INVERTER
XP0 INB IN VDDI VDDI sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u   $ input complement on VDDL
XN0 INB IN VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u   $ pairs XP0

* PULL-DOWNS
XN1 OB IN VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u   $ gate on VDDL of 1.08 V or more, so 1.33 times the load PMOS still wins at 1.32 V, sf, 0 C
XN2 O INB VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u   $ matched to XN1

* CROSS-COUPLED LOADS
* Four times the PMOS of sram_ls, so OB rises about as fast as it falls and a control's
* low window at the array is not swallowed at 0.8 V (fall 0.83 ns against rise 0.59 ns at ss, 0 C).
XP1 OB O VDDO VDDO sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u   $ pulls OB up within the rise time of a 0.8 V rail
XP2 O OB VDDO VDDO sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u   $ matched to XP1

* OUTPUT INVERTER
XP3 OUT OB VDDO VDDO sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u   $ drives the input of the control buffer
XN3 OUT OB VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.48u ps=2.48u   $ trip low on OB, so the output falls early in the slow OB rise
.ends sram_ls_control
