lobrect characterisation: bank admittance per bit under the leg swing
* Code 0 and each bit alone, with the legs swung about vout/2. The bits hang between the legs as
* separate branches, so a code's admittance is code 0's plus each of its bits' own step.
.param f0 = 900e6
.param vhold = 0.95
.param level = 0.8
.param rdrive = 10k
.param code = 0
.param step_cycles = 30
.param amp_first = 0.6
.param amp_ratio = 1.22
.param steps = 8
.param tstep = {step_cycles/f0}

* LEG DRIVE
bdrive_p rfp mid v = {amp_first/2}*pow({amp_ratio}, floor(time/{tstep}))
+ * sin(2*3.14159265359*{f0}*time)
bdrive_n mid rfn v = {amp_first/2}*pow({amp_ratio}, floor(time/{tstep}))
+ * sin(2*3.14159265359*{f0}*time)
vmid mid 0 {vhold/2}

* BANK
* the tester's drive (level 0.8 V through 10 kOhm), or the fuses' (vout through 100 kOhm)
.include benches/tester_pins.inc
xbank rfp rfn code0 code1 code2 code3 code4 vout 0 lobrect_capbank
xpins 0 code0 code1 code2 code3 code4 tester_pins code={code} level={level} rdrive={rdrive}
vhold vout 0 {vhold}
.csparam tstop = {steps*step_cycles/f0}
.csparam f0_c = {f0}
.csparam cycles_per_step = {step_cycles}

.control
let index = 0
echo "f0 $&f0_c" > bank_runs.txt
echo "step_cycles $&cycles_per_step" >> bank_runs.txt
* 1 for the tester, 0 for the fuses
foreach drive 1 0
  if $drive = 1
    alterparam vhold = 0.95
    alterparam level = 0.8
    alterparam rdrive = 10k
  else
    alterparam vhold = 1.0
    alterparam level = 1.0
    alterparam rdrive = 100k
  end
  foreach bits 0 1 2 4 8 16
    alterparam code = $bits
    reset
    save v(rfp) v(rfn) i(bdrive_p) i(vhold)
    tran 10p $&tstop 0 20p
    set index_text = "$&index"
    write bank_{$index_text}.raw v(rfp) v(rfn) i(bdrive_p)
    echo "bank_$&index $drive $bits" >> bank_runs.txt
    let index = index + 1
  end
end
rusage time
.endc
.end
