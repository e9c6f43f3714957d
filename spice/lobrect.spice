* lobrect top level

.subckt lobrect rfp rfn vout vss code0 code1 code2 code3 code4
xrect rfp rfn vout vss lobrect_rectifier
xbank rfp rfn code0 code1 code2 code3 code4 vout vss lobrect_capbank
xlimit vout vss lobrect_limiter
xstore vout vss lobrect_storage

* WIRE LOADS
* about 60 um of Metal3 per RF leg from pad to bank and rectifier, and the vout spine over all blocks
xwire_rfp rfp vss cparasitic c=3f
xwire_rfn rfn vss cparasitic c=3f
xwire_vout vout vss cparasitic c=8f
.ends lobrect
