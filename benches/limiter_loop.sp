lobrect limiter loop gain at the clamp point
.include spice/lobrect_limiter_wells.spice
xdut vout 0 stack2 gate lobrect_limiter
xwells stack2 gate 0 lobrect_limiter_wells
vout vout 0 dc 1.45 ac 1

iprobe 0 gate dc 0 ac 0

.control
save i(vout) v(gate)

* CLAMP POINT
* swept from 1.0 V, below every corner's clamp point: swept up from 0 V or down from 2.5 V, an
* operating point at slow_cold defeats gmin and source stepping and ngspice falls back on a
* transient one
dc vout 1.0 2.5 0.002
let ilim = -i(vout)
meas dc v_clamp_v when ilim=15e-6
alter vout dc = $&v_clamp_v

* LIMITER ADMITTANCE
ac dec 40 1k 10g
let cstore = 10e-12
let rload = 100e3
let rrect = 30e3
let w = 2*pi*frequency
let y = -i(vout)
let znode = 1/(1/rload + 1/rrect + j(w*cstore))
let t = y*znode
let tmag = mag(t)
let tphase = cph(t)*180/pi
let t_dc = tmag[0]
print t_dc

* PHASE MARGIN
if t_dc gt 1
  meas ac f_unity_hz when tmag=1 fall=1
  meas ac phase_unity find tphase at=f_unity_hz
  let pm_deg = 180 + phase_unity
  print pm_deg
else
  echo "pm_deg: loop gain stays below 1, phase margin not defined"
end

* GATE NODE RESISTANCE
alter vout ac = 0
alter iprobe ac = 1
ac lin 1 1k 1k
let r_gate_kohm = mag(v(gate))/1e3
print r_gate_kohm
.endc

.end
