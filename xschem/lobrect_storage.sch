v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=vout}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vout}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C2 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3 sig_type=std_logic lab=vout}
C {lab_pin.sym} 200 30 0 0 {name=l4 sig_type=std_logic lab=vss}
T {two equal 57.7 um squares give 10.0 pF, each under the 75 um limit} 0 60 0 0 0.2 0.2 {}
T {10 pF holds a 200 fC load pulse to 20 mV} 0 90 0 0 0.2 0.2 {}
