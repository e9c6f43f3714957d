lobrect efficiency: -20 to -8 dBm into a held 1.0 V
.param pin_dbm = -20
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

.control
* a vector made after the first analysis lives in that analysis's plot and is lost at the next
* reset, so the run index is made first
let index = 0

* PRECHARGE CHECK
save v(vout) v(rfp) v(rfn) v(xdut.gp1) v(xdut.gp2) v(xdut.xrect.gn1) v(xdut.xrect.gn2)
tran 10p 10p
write start.raw v(vout) v(rfp) v(rfn) v(xdut.gp1) v(xdut.gp2) v(xdut.xrect.gn1) v(xdut.xrect.gn2)
echo "$&start_vout $&start_leg $&start_gp $&start_gn" > start.txt

echo "f0 $&f0" > params.txt
echo "rs $&rs" >> params.txt
echo "vhold $&vhold" >> params.txt
echo "window_cycles $&window_cycles" >> params.txt
foreach power -20 -18 -16 -14 -12 -10 -8
  alterparam pin_dbm = $power
  reset
  save i(vhold) v(port) i(vport)
  tran 10p $&tstop $&tsave 20p
  set index_text = "$&index"
  write run_{$index_text}.raw i(vhold) v(port) i(vport)
  echo "pin_$&index $power" >> params.txt
  let index = index + 1
end
.endc
.end
