* lobrect top level

.include spice/lobrect_rectifier_wells.spice
.include spice/lobrect_limiter_wells.spice

.subckt lobrect rfp rfn vout vss code0 code1 code2 code3 code4
xrect rfp rfn vout vss gp1 gp2 lobrect_rectifier
xbank rfp rfn code0 code1 code2 code3 code4 vout vss lobrect_capbank
xlimit vout vss limiter_stack limiter_gate lobrect_limiter
xstore vout vss lobrect_storage

* FLOATING WELLS
* neither PSP nor Magic's IHP extraction has the junction of a well that floats on a signal node
xrect_wells rfp rfn gp1 gp2 vss lobrect_rectifier_wells
xlimit_wells limiter_stack limiter_gate vss lobrect_limiter_wells

* WIRE LOADS
* about 60 um of Metal3 per RF leg from pad to bank and rectifier, and the vout spine over all blocks
xwire_rfp rfp vss cparasitic c=3f
xwire_rfn rfn vss cparasitic c=3f
xwire_vout vout vss cparasitic c=8f
.ends lobrect
