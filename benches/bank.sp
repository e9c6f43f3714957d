lobrect cap bank: differential C and Q at every code, trimmed code, step error, off-switch stress

.include benches/trim_table.inc
.param code_v=0.8

* SUPPLY AND LEG BIAS
* The legs are held at VOUT/2 through 1 H. A resistor of 1 GOhm let the ties and the off
* switches pull them towards vss at fast_hot, and a smaller one would load Q.
vvout vout 0 {vdd}
vhalf half 0 {vdd/2}
lbiasp rfp half 1
lbiasn rfn half 1

* DIFFERENTIAL DRIVE
idrive rfn rfp dc 0 ac 1

* CODE PINS
vlevel level 0 {code_v}
vtrimcode trimcode 0 {code}
vcode0 c0 0 0
vcode1 c1 0 0
vcode2 c2 0 0
vcode3 c3 0 0
vcode4 c4 0 0

xdut rfp rfn c0 c1 c2 c3 c4 vout 0 lobrect_capbank

.control
save v(rfp) v(rfn) v(level) v(trimcode)
op
set level = $&v(level)
set trimmed = $&v(trimcode)
set cfirst = 0
set cprev = 0
set stepmin = 1e9
set stepmax = -1e9
set q_trim = 0
set c_trim_ff = 0

* CODE SWEEP
foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let n = $code
  let b0 = $level*(n - 2*floor(n/2))
  let b1 = $level*(floor(n/2) - 2*floor(n/4))
  let b2 = $level*(floor(n/4) - 2*floor(n/8))
  let b3 = $level*(floor(n/8) - 2*floor(n/16))
  let b4 = $level*(floor(n/16) - 2*floor(n/32))
  alter vcode0 dc = $&b0
  alter vcode1 dc = $&b1
  alter vcode2 dc = $&b2
  alter vcode3 dc = $&b3
  alter vcode4 dc = $&b4
  ac lin 1 900e6 900e6
  let y = 1/(v(rfp) - v(rfn))
  let c = imag(y)/(2*pi*900e6)*1e15
  let q = imag(y)/real(y)
  echo "c_ff_$code = $&c"
  echo "q_$code = $&q"
  let step = c - $cprev
  if $code = 0
    set cfirst = $&c
  else
    if step < $stepmin
      set stepmin = $&step
    end
    if step > $stepmax
      set stepmax = $&step
    end
  end
  if $code = $trimmed
    set q_trim = $&q
    set c_trim_ff = $&c
  end
  set cprev = $&c
end

* RANGE AND STEP ERROR
let range_ff = $cprev - $cfirst
let lsb = range_ff/31
let dnl_high = $stepmax/lsb - 1
let dnl_low = 1 - $stepmin/lsb
let dnl_max_lsb = dnl_high
if dnl_low > dnl_high
  let dnl_max_lsb = dnl_low
end
echo "range_ff = $&range_ff"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "code_trim = $trimmed"
echo "c_trim_ff = $c_trim_ff"
echo "q_trim = $q_trim"

* OFF-SWITCH STRESS, CODE 0, VOUT 1.5 V
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
alter vcode4 dc = 0
alter vvout dc = 1.5
alter vhalf dc = 0.75
save v(xdut.mp0) v(xdut.mn0) v(xdut.mp1) v(xdut.mn1) v(xdut.mp2) v(xdut.mn2) v(xdut.mp3) v(xdut.mn3) v(xdut.mp4) v(xdut.mn4)
op
let stress = 0
let midmin = 1.5
foreach bit 0 1 2 3 4
  let vp = abs(v(xdut.mp$bit))
  let vn = abs(v(xdut.mn$bit))
  let vpn = abs(v(xdut.mp$bit) - v(xdut.mn$bit))
  let stress = max(stress, max(vp, max(vn, vpn)))
  let midmin = min(midmin, min(v(xdut.mp$bit), v(xdut.mn$bit)))
end
echo "vsw_off_max_v = $&stress"
echo "vmid_off_min_v = $&midmin"
.endc

.end
