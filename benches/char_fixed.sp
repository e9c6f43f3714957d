lobrect characterisation: admittance at the legs of the whole macro at the trim condition
* The tester's condition (-17 dBm, 100 kOhm, code pins driven at the table's code) with the
* output precharged to the table's level. The leg admittance settles within a few tens of cycles,
* long before the output, and gives the model its fixed capacitance as the macro has it: the
* rectifier with its wells, the wiring and the bank in place under their own leg waveforms.
.param pin_dbm = -17
.param source_dbm = {pin_dbm}
.param ramp_s = 0
.param run_cycles = 180
.param window_cycles = 30
.include benches/parts.inc
xpins 0 code0 code1 code2 code3 code4 tester_pins code={code}
rload vout 0 100k
.param vstart = {vtrim}
.include benches/start.inc
.csparam f0_c = {f0}
.csparam tstop = {run_cycles/f0}
.csparam tsave = {(run_cycles-2*window_cycles-3)/f0}
.csparam code_c = {code}
.csparam window_c = {window_cycles}

.control
save v(rfp) v(rfn) v(vout) i(lcoil_p) i(lcoil_n)
tran 10p $&tstop $&tsave 20p
write fixed.raw v(rfp) v(rfn) v(vout) i(lcoil_p) i(lcoil_n)
echo "f0 $&f0_c" > fixed_runs.txt
echo "code $&code_c" >> fixed_runs.txt
echo "window_cycles $&window_c" >> fixed_runs.txt
rusage time
.endc
.end
