v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=rfp}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=rfn}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=vout}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 20 0 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 20 30 0 1 {name=l4 sig_type=std_logic lab=vss}
T {1.5u: 66% at -15 dBm with Cp near 8 fF} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l5 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 320 0 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -30 0 1 {name=l7 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 320 30 0 1 {name=l8 sig_type=std_logic lab=vss}
T {matches MN1} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l9 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 620 0 0 1 {name=l10 sig_type=std_logic lab=vout}
C {lab_pin.sym} 620 -30 0 1 {name=l11 sig_type=std_logic lab=vout}
C {lab_pin.sym} 620 30 0 1 {name=l12 sig_type=std_logic lab=rfp}
T {3u: twice MN1 for hole mobility} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l13 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 920 0 0 1 {name=l14 sig_type=std_logic lab=vout}
C {lab_pin.sym} 920 -30 0 1 {name=l15 sig_type=std_logic lab=vout}
C {lab_pin.sym} 920 30 0 1 {name=l16 sig_type=std_logic lab=rfn}
T {matches MP1} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CN1 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l17 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 0 330 0 0 {name=l18 sig_type=std_logic lab=rfn}
T {1.6 um square, 4 fF} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=CN2 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 270 0 0 {name=l19 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 300 330 0 0 {name=l20 sig_type=std_logic lab=rfp}
T {matches CN1} 240 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=CP1 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l21 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 600 330 0 0 {name=l22 sig_type=std_logic lab=rfn}
T {4 fF: keeps MP1 Vgd under 1.5 V} 540 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 300 0 0 {name=CP2 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 270 0 0 {name=l23 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 900 330 0 0 {name=l24 sig_type=std_logic lab=rfp}
T {matches CP1} 840 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=DP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=l25 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 620 600 0 1 {name=l26 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 620 570 0 1 {name=l27 sig_type=std_logic lab=vout}
C {lab_pin.sym} 620 630 0 1 {name=l28 sig_type=std_logic lab=gp1}
T {1u/0.45u: gate trough near vout-0.4 V} 540 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 600 0 0 {name=DP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 600 0 0 {name=l29 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 920 600 0 1 {name=l30 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 920 570 0 1 {name=l31 sig_type=std_logic lab=vout}
C {lab_pin.sym} 920 630 0 1 {name=l32 sig_type=std_logic lab=gp2}
T {matches DP1} 840 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=DN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 570 0 1 {name=l35 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 20 630 0 1 {name=l36 sig_type=std_logic lab=vss}
T {1u/0.45u: gate peak near 0.4 V} -60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 600 0 0 {name=DN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 600 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 600 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 570 0 1 {name=l39 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 320 630 0 1 {name=l40 sig_type=std_logic lab=vss}
T {matches DN1} 240 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 900 0 0 {name=DB1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 900 0 0 {name=l41 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 620 900 0 1 {name=l42 sig_type=std_logic lab=vout}
C {lab_pin.sym} 620 870 0 1 {name=l43 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 620 930 0 1 {name=l44 sig_type=std_logic lab=gn2}
T {0.3u/10u: nA load sets the clamp, well on vout} 540 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 900 0 0 {name=DB2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 900 0 0 {name=l45 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 920 900 0 1 {name=l46 sig_type=std_logic lab=vout}
C {lab_pin.sym} 920 870 0 1 {name=l47 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 920 930 0 1 {name=l48 sig_type=std_logic lab=gn1}
T {matches DB1} 840 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=DF1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l49 sig_type=std_logic lab=vout}
C {lab_pin.sym} 20 1200 0 1 {name=l50 sig_type=std_logic lab=vout}
C {lab_pin.sym} 20 1170 0 1 {name=l51 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 20 1230 0 1 {name=l52 sig_type=std_logic lab=vout}
T {0.3u/0.5u: small reverse leakage and Cp} -60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=DF2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1200 0 0 {name=l53 sig_type=std_logic lab=vout}
C {lab_pin.sym} 320 1200 0 1 {name=l54 sig_type=std_logic lab=vout}
C {lab_pin.sym} 320 1170 0 1 {name=l55 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 320 1230 0 1 {name=l56 sig_type=std_logic lab=vout}
T {matches DF1} 240 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=DF3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1200 0 0 {name=l57 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 620 1200 0 1 {name=l58 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 620 1170 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1230 0 1 {name=l60 sig_type=std_logic lab=rfp}
T {matches DF1, well on rfp} 540 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=DF4 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1200 0 0 {name=l61 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 920 1200 0 1 {name=l62 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 920 1170 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1230 0 1 {name=l64 sig_type=std_logic lab=rfn}
T {matches DF1, well on rfn} 840 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1500 0 0 {name=CW1 model=cparasitic C=3.0f spiceprefix=X}
C {lab_pin.sym} 600 1470 0 0 {name=l65 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 600 1530 0 0 {name=l66 sig_type=std_logic lab=vss}
T {DF3 well 1.93 um2, 6.04 um} 540 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1500 0 0 {name=CW2 model=cparasitic C=3.0f spiceprefix=X}
C {lab_pin.sym} 900 1470 0 0 {name=l67 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 900 1530 0 0 {name=l68 sig_type=std_logic lab=vss}
T {DF4 well 1.93 um2, 6.04 um} 840 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1500 0 0 {name=CW3 model=cparasitic C=5.1f spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l69 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 0 1530 0 0 {name=l70 sig_type=std_logic lab=vss}
T {DP1 well 5.98 um2, 9.82 um} -60 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1500 0 0 {name=CW4 model=cparasitic C=5.1f spiceprefix=X}
C {lab_pin.sym} 300 1470 0 0 {name=l71 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 300 1530 0 0 {name=l72 sig_type=std_logic lab=vss}
T {DP2 well 5.98 um2, 9.82 um} 240 1550 0 0 0.2 0.2 {}
T {Well junctions to vss are cparasitic because PSP models none.
NWell to substrate at zero bias: 70.13 aF/um2 and 471.3 aF/um,
from doutcaparea_mod (cj, cjsw at xd=0) in the ddnwpsub subcircuit of the kit diodes.lib.
Well = device active plus a 0.3 um abutted tap, grown by the NWell enclosure of
P+Activ (NW.c 0.31 um for lv, NW.c1 0.62 um for hv).} -60 1600 0 0 0.2 0.2 {}
