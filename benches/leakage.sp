lobrect leakage: held 1.0 V, no RF, from two starts
.param window = 500n
.param lcoil = 1u
.include benches/trim_table.inc
.include benches/fuse_pins.inc
.include spice/lobrect.spice

* GATES STARTED AT THEIR RAILS
vhold_rails vout_r 0 1.0
xrails rfp_r rfn_r vout_r 0 c0_r c1_r c2_r c3_r c4_r lobrect
xfuse_r vout_r 0 c0_r c1_r c2_r c3_r c4_r fuse_pins code={code}
lsec_r rfp_r rfn_r {2*lcoil}

* GATES STARTED AT MID-SUPPLY
vhold_mid vout_m 0 1.0
xmid rfp_m rfn_m vout_m 0 c0_m c1_m c2_m c3_m c4_m lobrect
xfuse_m vout_m 0 c0_m c1_m c2_m c3_m c4_m fuse_pins code={code}
lsec_m rfp_m rfn_m {2*lcoil}

.include benches/leak_start.inc
.csparam window = {window}

.control
save i(vhold_rails) i(vhold_mid)
tran 1n 2u 0 2n
write run.raw i(vhold_rails) i(vhold_mid)
echo "window $&window" > params.txt
.endc
.end
