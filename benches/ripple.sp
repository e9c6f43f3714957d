lobrect ripple: -15 dBm on 100 kOhm with 20 uA load pulses
.param pin_dbm = -15
.param source_dbm = {pin_dbm}
.param ramp_s = 0
.param pulse_period = 100n
.include benches/parts.inc
xpins vout 0 code0 code1 code2 code3 code4 fuse_pins code={code}
rload vout 0 100k
iload vout 0 pulse(0 20u 0 1n 1n 9n {pulse_period})
.param vstart = 1.0
.include benches/start.inc
.csparam pulse_period = {pulse_period}

.control
* PRECHARGE CHECK
save v(vout) v(rfp) v(rfn) v(xdut.gp1) v(xdut.gp2) v(xdut.xrect.gn1) v(xdut.xrect.gn2)
tran 10p 10p
write start.raw v(vout) v(rfp) v(rfn) v(xdut.gp1) v(xdut.gp2) v(xdut.xrect.gn1) v(xdut.xrect.gn2)
echo "$&start_vout $&start_leg $&start_gp $&start_gn" > start.txt

save v(vout)
tran 10p 3u 2.69u 20p
write run.raw v(vout)
echo "pulse_period $&pulse_period" > params.txt
.endc
.end
