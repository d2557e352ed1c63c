* sram_ls hand check: delay and static current at one corner
.lib cornerMOSlv.lib mos_CORNER
.temp TEMP
.include sg13g2_stdcell.spice
.include ROOT/cells/sram_ls.spice

.param vddi=1.2 vddo=1.2

VI VDDI 0 {vddi}
VO VDDO 0 {vddo}
VIN IN 0 pulse(0 {vddi} 1n 20p 20p 2n 4n)
XLS IN OUT VDDI VDDO 0 sram_ls
XINV Y OUT VDDO 0 sg13g2_inv_1
CL OUT 0 5f

.control
compose inputs values 1.2 0.9 1.32 0.8
compose outputs values 1.2 1.32 1.08 1.32
let k = 0
while k < length(inputs)
  let vi = inputs[k]
  let vo = outputs[k]
  alterparam vddi = $&vi
  alterparam vddo = $&vo
  reset
  tran 1p 5n

  * delay and static current
  meas tran t_rise trig v(in) val=$&vi/2 rise=1 targ v(out) val=$&vo/2 rise=1
  meas tran t_fall trig v(in) val=$&vi/2 fall=1 targ v(out) val=$&vo/2 fall=1
  meas tran i_high avg i(vo) from=2.5n to=2.9n
  meas tran i_low avg i(vo) from=4.5n to=4.9n
  meas tran ii_high avg i(vi) from=2.5n to=2.9n
  meas tran ii_low avg i(vi) from=4.5n to=4.9n
  let rise_ps = t_rise * 1e12
  let fall_ps = t_fall * 1e12
  let leak_na = (abs(i_high) + abs(i_low) + abs(ii_high) + abs(ii_low)) * 1e9
  echo "CORNER vddi $&vi vddo $&vo rise_ps $&rise_ps fall_ps $&fall_ps leak_na $&leak_na"
  destroy all
  let k = k + 1
end
quit
.endc
.end
