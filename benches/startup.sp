lobrect startup: from every node at 0 V, -15 dBm on 100 kOhm, code pins fed from vout
.param pin_dbm = -15
.param source_dbm = {pin_dbm}
.param ramp_s = 200n
.param level = 0.9
.include benches/parts.inc
xpins vout 0 code0 code1 code2 code3 code4 fuse_pins code={code}
rload vout 0 100k
.csparam level = {level}

* reltol 1e-3 for this deck alone: at fast_hot below -17 dBm the run stopped with 'timestep too
* small' at 1e-4, and at -15 dBm, typ, both give the same time to 0.9 V to within 0.1 ns
.option reltol=1e-3

.control
save v(vout)
tran 20p 5u 0 20p uic
write run.raw v(vout)
echo "level $&level" > params.txt
.endc
.end
