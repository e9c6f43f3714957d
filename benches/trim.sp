lobrect trim: chosen code against both neighbours, -17 dBm on 100 kOhm
.param pin_dbm = -17
.param source_dbm = {pin_dbm}
.param ramp_s = 0
.param window_cycles = 270
* Each code starts from its own output in the trim table and settles to 0.2 mV in about 1300
* cycles; one that starts 14 mV away needs about 2100.
.param run_cycles = 1440
.param save_cycles = {3*window_cycles + 9}

* PER-CODE PRECHARGE
* Every code starts from the chosen code's output unless the trim table gives a neighbour's own
* (vtrim_below, vtrim_above), which saves most of its settling; -1 stands for none.
.param vtrim_below = -1
.param vtrim_above = -1
.include benches/parts.inc
xpins 0 code0 code1 code2 code3 code4 tester_pins code={code}
rload vout 0 100k
.param vstart = {vtrim}
.include benches/start.inc
.csparam f0 = {f0}
.csparam window_cycles = {window_cycles}
.csparam tstop = {run_cycles/f0}
.csparam tsave = {max(run_cycles-save_cycles,0)/f0}
.csparam chosen = {code}
.csparam start_chosen = {vtrim}
.csparam start_below = {vtrim_below<0?vtrim:vtrim_below}
.csparam start_above = {vtrim_above<0?vtrim:vtrim_above}

.control
* reset evaluates .csparam again, so keep the chosen code in a vector of our own, made
* before the first analysis so that it lives in the constant plot
let picked = chosen
let below = picked - 1
let above = picked + 1
let vpicked = start_chosen
let vbelow = start_below
let vabove = start_above

* PRECHARGE CHECK
save v(vout) v(rfp) v(rfn) v(xdut.gp1) v(xdut.gp2) v(xdut.xrect.gn1) v(xdut.xrect.gn2)
tran 10p 10p
write start.raw v(vout) v(rfp) v(rfn) v(xdut.gp1) v(xdut.gp2) v(xdut.xrect.gn1) v(xdut.xrect.gn2)
echo "$&start_vout $&start_leg $&start_gp $&start_gn" > start.txt

echo "f0 $&f0" > params.txt
echo "window_cycles $&window_cycles" >> params.txt
echo "code $&chosen" >> params.txt

if below >= 0
  alterparam code = $&below
  alterparam vstart = $&vbelow
  reset
  save v(vout)
  tran 10p $&tstop $&tsave 20p
  write run_below.raw v(vout)
end
alterparam code = $&picked
alterparam vstart = $&vpicked
reset
save v(vout)
tran 10p $&tstop $&tsave 20p
write run_chosen.raw v(vout)
if above <= 31
  alterparam code = $&above
  alterparam vstart = $&vabove
  reset
  save v(vout)
  tran 10p $&tstop $&tsave 20p
  write run_above.raw v(vout)
end
.endc
.end
