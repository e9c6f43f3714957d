lobrect ripple: -15 dBm on 100 kOhm with 20 uA load pulses
.param pin_dbm = -15
.param source_dbm = {pin_dbm}
.param ramp_s = 0
.param pulse_period = 100n
.include benches/parts.inc
rload vout 0 100k
iload vout 0 pulse(0 20u 0 1n 1n 9n {pulse_period})
.param vstart = 1.0
.include benches/start.inc
.csparam pulse_period = {pulse_period}

.control
save v(vout)
tran 10p 3u 2.69u 20p
write run.raw v(vout)
echo "pulse_period $&pulse_period" > params.txt
.endc
.end
