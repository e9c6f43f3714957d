* RF SOURCE
* 50 Ohm generator whose available power is pin_dbm; ramp_s > 0 ramps the amplitude from zero
.param f0 = 900e6
.param rs = 50
.param vs_peak = {sqrt(8*rs*1e-3*pwr(10, source_dbm/10))}
bsrc src 0 v = {vs_peak} * min(1, time/max(ramp_s, 1e-15)) * sin(2*3.14159265359*{f0}*time)
rsrc src port {rs}
vport port pad_in 0

* BALUN
* 0.5 dB matched T pad, then an ideal 1:4-turns transformer whose secondary floats
rpad_in pad_in pad_mid 1.44
rpad_shunt pad_mid 0 867.5
rpad_out pad_mid bal_in 1.44
ebal sec_p sec_x bal_in 0 4
vbal sec_n sec_x 0
fbal bal_in 0 vbal 4

* SERIES COILS
* one per leg, Q 40 at f0, values from coils.inc; coil_scale moves both for the tolerance runs
.include benches/coils.inc
.param coil_scale = 1
.param lleg = {lcoil*coil_scale}
.param rcoil = {2*3.14159265359*f0*lleg/40}
lcoil_p sec_p coil_p {lleg}
rcoil_p coil_p rfp {rcoil}
lcoil_n sec_n coil_n {lleg}
rcoil_n coil_n rfn {rcoil}

* PADS
* an integrator's pad on each RF pin, to ground; none unless a deck sets cpad (F per pin)
.param cpad = 0
cpad_p rfp 0 {cpad}
cpad_n rfn 0 {cpad}

* TRIM CODE
* each deck drives the code pins itself, from the fuses (fuse_pins) or from the tester (tester_pins)
.include benches/trim_table.inc
.include benches/fuse_pins.inc
.include benches/tester_pins.inc

* MACRO
.include spice/lobrect.spice
xdut rfp rfn vout 0 code0 code1 code2 code3 code4 lobrect
