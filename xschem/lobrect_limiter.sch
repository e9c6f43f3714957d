v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -340 0 0 {name=p1 lab=vout}
C {iopin.sym} -300 -300 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -260 0 0 {name=p3 lab=stack2}
C {iopin.sym} -300 -220 0 0 {name=p4 lab=gate}
T {stack2 and gate carry the floating wells of M2 and M3,
whose junctions to the substrate are added in the level above} -260 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=16u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=vout}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=stack1}
C {lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=stack1}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=vout}
T {three diodes: with two, each sits near |Vth| at 1.0 V and typ leaks 0.1 uA or more} 80 -320 0 0 0.2 0.2 {}
T {W 1u, L 16u: 18 nA at 1.0 V typ, 0.9 uA at fast_hot} 80 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=M2 l=16u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l5 sig_type=std_logic lab=stack1}
C {lab_pin.sym} -20 -180 0 0 {name=l6 sig_type=std_logic lab=stack2}
C {lab_pin.sym} 20 -150 0 1 {name=l7 sig_type=std_logic lab=stack2}
C {lab_pin.sym} 20 -180 0 1 {name=l8 sig_type=std_logic lab=stack2}
T {self body bias, own well on the drain: steeper knee than a well on the source} 80 -200 0 0 0.2 0.2 {}
T {same size as M1} 80 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M3 l=16u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l9 sig_type=std_logic lab=stack2}
C {lab_pin.sym} -20 -60 0 0 {name=l10 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 -30 0 1 {name=l11 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 -60 0 1 {name=l12 sig_type=std_logic lab=gate}
T {as M2, well on the gate node} 80 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 60 0 0 {name=R1[0:89] w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 30 0 1 {name=l13 sig_type=std_logic lab=gate,chain[1:89]}
C {lab_pin.sym} 20 90 0 1 {name=l14 sig_type=std_logic lab=chain[1:89],vss}
T {3.7 MOhm in all: a longer R lowers the clamp at the same 1.0 V leakage} 60 50 0 0 0.2 0.2 {}
T {gate node near 1.5 MOhm at the clamp point} 60 70 0 0 0.2 0.2 {}
T {90 straight legs of 80 um in series, as drawn. One 7200 um rppd would put half of its
poly capacitance on the gate node and understate the loop's phase margin by about 10 deg.} 60 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -60 0 0 {name=M4 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -90 0 1 {name=l15 sig_type=std_logic lab=vout}
C {lab_pin.sym} 380 -60 0 0 {name=l16 sig_type=std_logic lab=gate}
C {lab_pin.sym} 420 -30 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -60 0 1 {name=l18 sig_type=std_logic lab=vss}
T {W 6u: a wider shunt uses up the fast_hot budget at 1.0 V before it lowers the clamp} 480 -80 0 0 0.2 0.2 {}
T {L 2u: at L 0.13u the shunt alone leaks 0.4 uA at Vgs 0, ff 85 C} 480 -60 0 0 0.2 0.2 {}
T {The 1.0 V leakage rows hold. The clamp does not: about 1.68 V at typ and 1.84 V at slow_cold
at -10 dBm on 100 kOhm, against 1.5 V.} -300 160 0 0 0.2 0.2 {}
