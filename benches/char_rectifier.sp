lobrect characterisation: rectifier side admittance and output current against leg swing and held output
* The fixed part of the match as the macro has it: rectifier, its floating wells, the leg wires
* and the bank at code 0, with the code pins held at 0 V as the tester does. The wire loads are
* those of spice/lobrect.spice and must follow it.
.param f0 = 900e6
.param vhold = 1.0
.param step_cycles = 30
.param amp_first = 0.75
.param amp_ratio = 1.09
.param steps = 14
.param tstep = {step_cycles/f0}

* LEG DRIVE
* floating differential source, so the rectifier sets the legs' common mode as it does behind
* the balun; the first step has no RF and gives the idle current
bdrive rfp rfn v = {vhold*amp_first}*(time < {tstep} ? 0 : pow({amp_ratio}, floor(time/{tstep}) - 1))
+ * sin(2*3.14159265359*{f0}*time)

* RECTIFIER SIDE
.include spice/lobrect_rectifier_wells.spice
.include benches/tester_pins.inc
xrect rfp rfn vout 0 gp1 gp2 lobrect_rectifier
xrect_wells rfp rfn gp1 gp2 0 lobrect_rectifier_wells
xbank rfp rfn code0 code1 code2 code3 code4 vout 0 lobrect_capbank
xpins 0 code0 code1 code2 code3 code4 tester_pins code=0
xwire_rfp rfp 0 cparasitic c=3f
xwire_rfn rfn 0 cparasitic c=3f
vhold vout 0 {vhold}

.ic v(rfp)={vhold/2} v(rfn)={vhold/2} v(gp1)={vhold-0.27} v(gp2)={vhold-0.27}
+ v(xrect.gn1)=0.27 v(xrect.gn2)=0.27
.csparam tstop = {steps*step_cycles/f0}
.csparam f0_c = {f0}
.csparam cycles_per_step = {step_cycles}

.control
let index = 0
echo "f0 $&f0_c" > rectifier_runs.txt
echo "step_cycles $&cycles_per_step" >> rectifier_runs.txt
foreach level 0.5 0.7 0.85 0.95 1.0 1.1 1.3 1.6 2.0 2.4
  alterparam vhold = $level
  reset
  save v(rfp) v(rfn) i(bdrive) i(vhold)
  tran 10p $&tstop 0 20p
  set index_text = "$&index"
  write rectifier_{$index_text}.raw v(rfp) v(rfn) i(bdrive) i(vhold)
  echo "vhold_$&index $level" >> rectifier_runs.txt
  let index = index + 1
end
rusage time
.endc
.end
