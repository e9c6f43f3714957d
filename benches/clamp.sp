lobrect clamp: -10 dBm on 100 kOhm
.param pin_dbm = -10
.param source_dbm = {pin_dbm}
.param ramp_s = 0
.param window_cycles = 180
.include benches/parts.inc
rload vout 0 100k
.param vstart = 1.4
.include benches/start.inc
.csparam f0 = {f0}
.csparam window_cycles = {window_cycles}

.control
save all @n.xdut.xlimit.xm4.nsg13_lv_nmos[ids]
tran 10p 2u 1.39u 20p
write run.raw
echo "f0 $&f0" > params.txt
echo "window_cycles $&window_cycles" >> params.txt
.endc
.end
