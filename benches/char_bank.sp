lobrect characterisation: bank admittance at every code under the leg swing
* The code steps through 0 to 31 in one run at a held swing, each code for step_cycles, with the
* legs swung about vout/2. The bits do not add exactly: coupling between neighbouring middle nodes
* counts only while one of them floats, so every code is run rather than each bit alone.
.param f0 = 900e6
.param vhold = 0.95
.param level = 0.8
.param rdrive = 10k
.param amplitude = 1.25
.param step_cycles = 30
.param tstep = {step_cycles/f0}
.param edge = 50p

* LEG DRIVE
bdrive_p rfp mid v = {amplitude/2} * sin(2*3.14159265359*{f0}*time)
bdrive_n mid rfn v = {amplitude/2} * sin(2*3.14159265359*{f0}*time)
vmid mid 0 {vhold/2}

* CODE PINS
* the tester's drive (level 0.8 V through 10 kOhm), or the fuses' (vout through 100 kOhm); bit b
* is set for steps whose index has bit b set
vbit0 drive0 0 pulse(0 {level} {1*tstep} {edge} {edge} {1*tstep-edge} {2*tstep})
vbit1 drive1 0 pulse(0 {level} {2*tstep} {edge} {edge} {2*tstep-edge} {4*tstep})
vbit2 drive2 0 pulse(0 {level} {4*tstep} {edge} {edge} {4*tstep-edge} {8*tstep})
vbit3 drive3 0 pulse(0 {level} {8*tstep} {edge} {edge} {8*tstep-edge} {16*tstep})
vbit4 drive4 0 pulse(0 {level} {16*tstep} {edge} {edge} {16*tstep-edge} {32*tstep})
rbit0 drive0 code0 {rdrive}
rbit1 drive1 code1 {rdrive}
rbit2 drive2 code2 {rdrive}
rbit3 drive3 code3 {rdrive}
rbit4 drive4 code4 {rdrive}

* BANK
xbank rfp rfn code0 code1 code2 code3 code4 vout 0 lobrect_capbank
vhold vout 0 {vhold}
.csparam tstop = {32*step_cycles/f0}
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
  foreach swing 1.0 1.3 1.8
    alterparam amplitude = $swing
    reset
    save v(rfp) v(rfn) i(bdrive_p)
    tran 10p $&tstop 0 20p
    set index_text = "$&index"
    write bank_{$index_text}.raw v(rfp) v(rfn) i(bdrive_p)
    echo "bank_$&index $drive $swing" >> bank_runs.txt
    let index = index + 1
  end
end
rusage time
.endc
.end
