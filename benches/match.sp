lobrect match: S11 at -17 dBm on 100 kOhm
.param pin_dbm = -17
.param source_dbm = {pin_dbm}
.param ramp_s = 0
.param window_cycles = 90
.param run_cycles = 540
.param save_cycles = {3*window_cycles + 9}
.include benches/parts.inc
xpins 0 code0 code1 code2 code3 code4 tester_pins code={code}
rload vout 0 100k
* the trim table's output of the chosen code is this bench's own operating point
.param vstart = {vtrim}
.include benches/start.inc
.csparam f0 = {f0}
.csparam window_cycles = {window_cycles}
.csparam tstop = {run_cycles/f0}
.csparam tsave = {max(run_cycles-save_cycles,0)/f0}

.control
* PRECHARGE CHECK
save v(vout) v(rfp) v(rfn) v(xdut.gp1) v(xdut.gp2) v(xdut.xrect.gn1) v(xdut.xrect.gn2)
tran 10p 10p
write start.raw v(vout) v(rfp) v(rfn) v(xdut.gp1) v(xdut.gp2) v(xdut.xrect.gn1) v(xdut.xrect.gn2)
echo "$&start_vout $&start_leg $&start_gp $&start_gn" > start.txt

save v(port) i(vport) v(vout)
tran 10p $&tstop $&tsave 20p
write run.raw v(port) i(vport) v(vout)
echo "f0 $&f0" > params.txt
echo "window_cycles $&window_cycles" >> params.txt
.endc
.end
