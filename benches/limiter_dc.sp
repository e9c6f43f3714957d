lobrect limiter DC sweep
.include spice/lobrect_limiter_wells.spice
xdut vout 0 stack2 gate lobrect_limiter
xwells stack2 gate 0 lobrect_limiter_wells
vout vout 0 0

.control
save i(vout)
dc vout 0 1.8 0.005
let ilim = -i(vout)

* CURRENT AT 1.0 V
meas dc i_1v0 find ilim at=1.0
let i_1v0_na = i_1v0*1e9
print i_1v0_na

* CLAMP VOLTAGES
* A meas that misses keeps a stale value, so each crossing is checked against the current at 1.8 V first.
let i_1v8_ua = ilim[length(ilim)-1]*1e6
print i_1v8_ua
if i_1v8_ua ge 15
  meas dc v_15ua_v when ilim=15e-6
else
  echo "v_15ua_v: no 15 uA below 1.8 V"
end
if i_1v8_ua ge 35
  meas dc v_35ua_v when ilim=35e-6
else
  echo "v_35ua_v: no 35 uA below 1.8 V"
end
.endc

.end
