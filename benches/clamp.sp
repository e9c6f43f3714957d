lobrect clamp: -10 dBm on 100 kOhm
.param pin_dbm = -10
.param source_dbm = {pin_dbm}
.param ramp_s = 0
.param window_cycles = 90
.param run_cycles = 900
.param save_cycles = {3*window_cycles + 9}
.include benches/parts.inc
xpins vout 0 code0 code1 code2 code3 code4 fuse_pins code={code}
rload vout 0 100k

* OUTPUT PRECHARGE
* near each corner's clamp level (1.695, 1.876 and 1.485 V at typ, slow_cold and fast_hot on the
* extraction, 142f1cd)
.param vstart = {corner_id == 1 ? 1.87 : corner_id == 2 ? 1.49 : 1.69}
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

* LV DEVICE NETS
* The stress and gate drive figures read every net on a drain, gate or source of an lv device.
* tests/test_benches.py holds this list to the schematic.
save v(vout) v(rfp) v(rfn) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(xdut.gp1) v(xdut.gp2) v(xdut.xrect.gn1) v(xdut.xrect.gn2) v(xdut.xlimit.stack1)
+ v(xdut.limiter_gate) v(xdut.limiter_stack) v(xdut.xbank.divider_low) v(xdut.xbank.tie_well)
+ v(xdut.xbank.mp0) v(xdut.xbank.mp1) v(xdut.xbank.mp2) v(xdut.xbank.mp3) v(xdut.xbank.mp4)
+ v(xdut.xbank.mn0) v(xdut.xbank.mn1) v(xdut.xbank.mn2) v(xdut.xbank.mn3) v(xdut.xbank.mn4)
tran 10p $&tstop $&tsave 20p
write run.raw
echo "f0 $&f0" > params.txt
echo "window_cycles $&window_cycles" >> params.txt
.endc
.end
