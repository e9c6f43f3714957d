lobrect ripple: -15 dBm on 100 kOhm with 20 uA load pulses
.param pin_dbm = -15
.param source_dbm = {pin_dbm}
.param ramp_s = 0
.param pulse_period = 100n
.param run_pulses = 12
.param save_pulses = 3.1
.include benches/parts.inc
xpins vout 0 code0 code1 code2 code3 code4 fuse_pins code={code}
rload vout 0 100k
iload vout 0 pulse(0 20u 0 1n 1n 9n {pulse_period})

* OUTPUT PRECHARGE
* The pulses' 2 uA of mean load pull the output about 80 mV below the function bench's level
* (1.171 V at typ after 3 us on the extraction, 142f1cd), and each corner starts near its own level,
* set about 1.5 % lower for the smaller coils of design review R21.
.param vstart = {corner_id == 1 ? 1.16 : corner_id == 2 ? 1.08 : 1.155}
.include benches/start.inc
.csparam pulse_period = {pulse_period}
.csparam tstop = {run_pulses*pulse_period}
.csparam tsave = {max(run_pulses-save_pulses,0)*pulse_period}

.control
* PRECHARGE CHECK
save v(vout) v(rfp) v(rfn) v(xdut.gp1) v(xdut.gp2) v(xdut.xrect.gn1) v(xdut.xrect.gn2)
tran 10p 10p
write start.raw v(vout) v(rfp) v(rfn) v(xdut.gp1) v(xdut.gp2) v(xdut.xrect.gn1) v(xdut.xrect.gn2)
echo "$&start_vout $&start_leg $&start_gp $&start_gn" > start.txt

save v(vout)
tran 10p $&tstop $&tsave 20p
write run.raw v(vout)
echo "pulse_period $&pulse_period" > params.txt
.endc
.end
