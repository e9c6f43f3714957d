lobrect startup: from every node at 0 V, -15 dBm on 100 kOhm, code pins fed from vout
.param pin_dbm = -15
.param source_dbm = {pin_dbm}
.param ramp_s = 200n
.param level = 0.9
.param stop_s = 5u
.param hold_s = 1u
.include benches/parts.inc
xpins vout 0 code0 code1 code2 code3 code4 fuse_pins code={code}
rload vout 0 100k
.csparam level = {level}
.csparam stop_s = {stop_s}
.csparam hold_s = {hold_s}

* reltol 1e-3 for this deck alone: at fast_hot below -17 dBm the run stopped with 'timestep too
* small' at 1e-4, and at -15 dBm, typ, both give the same time to 0.9 V to within 0.1 ns
.option reltol=1e-3

.control
* RUN CUT AFTER THE CROSSING
* The run pauses where the output first crosses the level and goes on for hold_s, by which time
* the code pins have followed the output. The post script fails a run whose output is falling
* fast enough at its end to come back under the level before stop_s.
save v(vout)
stop when v(vout) > $&level
tran 20p $&stop_s 0 20p uic
let paused = time[length(time) - 1]
if paused < stop_s - 1n
  delete all
  let resume_until = paused + hold_s
  stop when time > $&resume_until
  resume
end
write run.raw v(vout)
echo "level $&level" > params.txt
echo "stop_s $&stop_s" >> params.txt
.endc
.end
