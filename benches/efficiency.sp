lobrect efficiency: -20 to -8 dBm into a held 1.0 V
.param pin_dbm = -20
.param pin_first = -20
.param pin_last = -8
.param pin_step = 2
.param source_dbm = {pin_dbm}
.param ramp_s = 0
.param window_cycles = 45
.param run_cycles = 270
.param save_cycles = {3*window_cycles + 9}
.param vhold = 1.0
.include benches/parts.inc
xpins vout 0 code0 code1 code2 code3 code4 fuse_pins code={code}
vhold vout 0 {vhold}
.param vstart = {vhold}
.include benches/start.inc
.csparam f0 = {f0}
.csparam rs = {rs}
.csparam vhold = {vhold}
.csparam window_cycles = {window_cycles}
.csparam tstop = {run_cycles/f0}
.csparam tsave = {max(run_cycles-save_cycles,0)/f0}
.csparam pin_first = {pin_first}
.csparam pin_last = {pin_last}
.csparam pin_step = {pin_step}

.control
* a vector made after the first analysis lives in that analysis's plot and is lost at the next
* reset, so the run index and power are made first
let index = 0
let power = pin_first

* PRECHARGE CHECK
save v(vout) v(rfp) v(rfn) v(xdut.gp1) v(xdut.gp2) v(xdut.xrect.gn1) v(xdut.xrect.gn2)
tran 10p 10p
write start.raw v(vout) v(rfp) v(rfn) v(xdut.gp1) v(xdut.gp2) v(xdut.xrect.gn1) v(xdut.xrect.gn2)
echo "$&start_vout $&start_leg $&start_gp $&start_gn" > start.txt

echo "f0 $&f0" > params.txt
echo "rs $&rs" >> params.txt
echo "vhold $&vhold" >> params.txt
echo "window_cycles $&window_cycles" >> params.txt
while power <= pin_last + pin_step/2
  set power_text = "$&power"
  alterparam pin_dbm = $power_text
  reset
  save i(vhold) v(port) i(vport)
  tran 10p $&tstop $&tsave 20p
  set index_text = "$&index"
  write run_{$index_text}.raw i(vhold) v(port) i(vport)
  echo "pin_$&index $power_text" >> params.txt
  let index = index + 1
  let power = power + pin_step
end
.endc
.end
