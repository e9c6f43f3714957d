lobrect clamp: -10 dBm on 100 kOhm
.param pin_dbm = -10
.param source_dbm = {pin_dbm}
.param ramp_s = 0
.param window_cycles = 180
.include benches/parts.inc
xpins vout 0 code0 code1 code2 code3 code4 fuse_pins code={code}
rload vout 0 100k
.param vstart = 1.4
.include benches/start.inc
.csparam f0 = {f0}
.csparam window_cycles = {window_cycles}

.control
* PRECHARGE CHECK
save v(vout) v(rfp) v(rfn) v(xdut.gp1) v(xdut.gp2) v(xdut.xrect.gn1) v(xdut.xrect.gn2)
tran 10p 10p
write start.raw v(vout) v(rfp) v(rfn) v(xdut.gp1) v(xdut.gp2) v(xdut.xrect.gn1) v(xdut.xrect.gn2)
echo "$&start_vout $&start_leg $&start_gp $&start_gn" > start.txt

save all
tran 10p 2u 1.39u 20p
write run.raw
echo "f0 $&f0" > params.txt
echo "window_cycles $&window_cycles" >> params.txt
.endc
.end
