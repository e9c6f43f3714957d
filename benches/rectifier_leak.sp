rectifier current from a held 1.0 V with no RF, from two starts

* Copy a starts with its gates at their rails and copy b with every gate at mid-supply. Both
* start with the legs at VOUT/2, joined by the balun's winding (lleg) and floating otherwise.

* The floating wells of DF3, DF4, DP1 and DP2 hang beside each copy on its legs and gates.
.include spice/lobrect_rectifier_wells.spice

* RAILS START
lleg_a rfp_a rfn_a 0.6u
xwirep_a rfp_a 0 cparasitic c=1f
xwiren_a rfn_a 0 cparasitic c=1f
vhold_a vout_a 0 1.0
xdut_a rfp_a rfn_a vout_a 0 gp1_a gp2_a lobrect_rectifier
xwells_a rfp_a rfn_a gp1_a gp2_a 0 lobrect_rectifier_wells

* MID-SUPPLY START
lleg_b rfp_b rfn_b 0.6u
xwirep_b rfp_b 0 cparasitic c=1f
xwiren_b rfn_b 0 cparasitic c=1f
vhold_b vout_b 0 1.0
xdut_b rfp_b rfn_b vout_b 0 gp1_b gp2_b lobrect_rectifier
xwells_b rfp_b rfn_b gp1_b gp2_b 0 lobrect_rectifier_wells

.ic v(rfp_a)=0.5 v(rfn_a)=0.5 v(gp1_a)=1.0 v(gp2_a)=1.0 v(xdut_a.gn1)=0 v(xdut_a.gn2)=0
.ic v(rfp_b)=0.5 v(rfn_b)=0.5 v(gp1_b)=0.5 v(gp2_b)=0.5 v(xdut_b.gn1)=0.5 v(xdut_b.gn2)=0.5
.save i(vhold_a) i(vhold_b) v(gp1_a) v(xdut_a.gn1) v(gp1_b) v(xdut_b.gn1) v(rfp_a) v(rfp_b)

.control
tran 1n 2u
rusage time

* CURRENT DRAWN PER 0.2 US WINDOW
* The held source delivers the leakage, so its current reads negative.
meas tran ia_w1 avg i(vhold_a) from=1.4u to=1.6u
meas tran ia_w2 avg i(vhold_a) from=1.6u to=1.8u
meas tran ia_w3 avg i(vhold_a) from=1.8u to=2.0u
meas tran ib_w1 avg i(vhold_b) from=1.4u to=1.6u
meas tran ib_w2 avg i(vhold_b) from=1.6u to=1.8u
meas tran ib_w3 avg i(vhold_b) from=1.8u to=2.0u
let ileak_rails_na = -ia_w3*1e9
let ileak_mid_na = -ib_w3*1e9
let ileak_rails_na_w1 = -ia_w1*1e9
let ileak_rails_na_w2 = -ia_w2*1e9
let ileak_mid_na_w1 = -ib_w1*1e9
let ileak_mid_na_w2 = -ib_w2*1e9
let ileak_na = (ileak_rails_na+ileak_mid_na+abs(ileak_rails_na-ileak_mid_na))/2

* STATIC GATE DRIVE AT THE END
let final = length(time)-1
let vsg_p_rails_v = 1.0-v(gp1_a)[final]
let vgs_n_rails_v = v(xdut_a.gn1)[final]
let vsg_p_mid_v = 1.0-v(gp1_b)[final]
let vgs_n_mid_v = v(xdut_b.gn1)[final]
let vleg_mid_v = v(rfp_b)[final]

echo "ileak_na = $&ileak_na"
echo "ileak_rails_na = $&ileak_rails_na"
echo "ileak_mid_na = $&ileak_mid_na"
echo "ileak_rails_na_w1 = $&ileak_rails_na_w1"
echo "ileak_rails_na_w2 = $&ileak_rails_na_w2"
echo "ileak_mid_na_w1 = $&ileak_mid_na_w1"
echo "ileak_mid_na_w2 = $&ileak_mid_na_w2"
echo "vsg_p_rails_v = $&vsg_p_rails_v"
echo "vgs_n_rails_v = $&vgs_n_rails_v"
echo "vsg_p_mid_v = $&vsg_p_mid_v"
echo "vgs_n_mid_v = $&vgs_n_mid_v"
echo "vleg_mid_v = $&vleg_mid_v"
.endc

.end
