lobrect characterisation: limiter current against the output
.include spice/lobrect_limiter_wells.spice
xlimit vout 0 stack2 gate lobrect_limiter
xlimit_wells stack2 gate 0 lobrect_limiter_wells
vout vout 0 0

.control
save i(vout)
dc vout 0 2.6 0.02
let ilimit = -i(vout)
wrdata limiter_dc.txt ilimit
rusage time
.endc
.end
