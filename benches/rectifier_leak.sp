rectifier leakage from a held 1.0 V with no RF, two starts

* Both copies start with the legs at mid-supply. Copy a starts with the gates at their rails
* and copy b with every gate at mid-supply, because the gate nodes settle too slowly for a
* 2 us run to forget where they started.

* RAILS START
ltunea rfpa rfna 3.9u
rmida rfpa 0 1g
vholda vouta 0 1.0
xwpa rfpa 0 cparasitic c=1f
xwna rfna 0 cparasitic c=1f
xduta rfpa rfna vouta 0 lobrect_rectifier

* MID-SUPPLY START
ltuneb rfpb rfnb 3.9u
rmidb rfpb 0 1g
vholdb voutb 0 1.0
xwpb rfpb 0 cparasitic c=1f
xwnb rfnb 0 cparasitic c=1f
xdutb rfpb rfnb voutb 0 lobrect_rectifier

.ic v(rfpa)=0.5 v(rfna)=0.5 v(xduta.gp1)=1.0 v(xduta.gp2)=1.0 v(xduta.gn1)=0 v(xduta.gn2)=0
.ic v(rfpb)=0.5 v(rfnb)=0.5 v(xdutb.gp1)=0.5 v(xdutb.gp2)=0.5 v(xdutb.gn1)=0.5 v(xdutb.gn2)=0.5
.save i(vholda) i(vholdb) v(xduta.gp1) v(xduta.gn1) v(xdutb.gp1) v(xdutb.gn1)

.control
tran 1n 2u uic

* LEAKAGE PER 0.2 US WINDOW
meas tran ia_w1 avg i(vholda) from=1.4u to=1.6u
meas tran ia_w2 avg i(vholda) from=1.6u to=1.8u
meas tran ia_w3 avg i(vholda) from=1.8u to=2.0u
meas tran ib_w1 avg i(vholdb) from=1.4u to=1.6u
meas tran ib_w2 avg i(vholdb) from=1.6u to=1.8u
meas tran ib_w3 avg i(vholdb) from=1.8u to=2.0u
let ileak_rails_na = -ia_w3*1e9
let ileak_mid_na = -ib_w3*1e9
let ileak_rails_na_w1 = -ia_w1*1e9
let ileak_rails_na_w2 = -ia_w2*1e9
let ileak_mid_na_w1 = -ib_w1*1e9
let ileak_mid_na_w2 = -ib_w2*1e9
let ileak_na = (ileak_rails_na+ileak_mid_na+abs(ileak_rails_na-ileak_mid_na))/2

* STATIC GATE DRIVE AT THE END
let vsg_p_rails_v = 1.0-v(xduta.gp1)[length(time)-1]
let vgs_n_rails_v = v(xduta.gn1)[length(time)-1]
let vsg_p_mid_v = 1.0-v(xdutb.gp1)[length(time)-1]
let vgs_n_mid_v = v(xdutb.gn1)[length(time)-1]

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
.endc

.end
