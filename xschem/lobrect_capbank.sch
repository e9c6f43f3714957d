v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=rfp}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=rfn}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=code0}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=code1}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=code2}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=code3}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=code4}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=vout}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=vss}
T {BIT 0} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MS0 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 100 0 0 {name=l5 sig_type=std_logic lab=code0}
C {lab_pin.sym} 120 100 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 70 0 1 {name=l7 sig_type=std_logic lab=mp0}
C {lab_pin.sym} 120 130 0 1 {name=l8 sig_type=std_logic lab=mn0}
T {switch, 1.0 um, with bit 3 for Q at code 9} 140 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MOP0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 100 0 0 {name=l9 sig_type=std_logic lab=code0}
C {lab_pin.sym} 520 100 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 70 0 1 {name=l11 sig_type=std_logic lab=mp0}
C {lab_pin.sym} 520 130 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MON0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 100 0 0 {name=l13 sig_type=std_logic lab=code0}
C {lab_pin.sym} 720 100 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 70 0 1 {name=l15 sig_type=std_logic lab=mn0}
C {lab_pin.sym} 720 130 0 1 {name=l16 sig_type=std_logic lab=vss}
T {on ties, minimum} 540 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 100 0 0 {name=MTP0 l=0.9u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 100 0 0 {name=l17 sig_type=std_logic lab=code0}
C {lab_pin.sym} 920 100 0 1 {name=l18 sig_type=std_logic lab=tie_well}
C {lab_pin.sym} 920 70 0 1 {name=l19 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 920 130 0 1 {name=l20 sig_type=std_logic lab=mp0}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 100 0 0 {name=MTN0 l=0.9u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 100 0 0 {name=l21 sig_type=std_logic lab=code0}
C {lab_pin.sym} 1120 100 0 1 {name=l22 sig_type=std_logic lab=tie_well}
C {lab_pin.sym} 1120 70 0 1 {name=l23 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 1120 130 0 1 {name=l24 sig_type=std_logic lab=mn0}
T {off ties, 0.9 um gate to meet the tie rule at fast_hot} 940 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CP0 model=cap_cmim w=1.3e-6 l=1.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l25 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 1400 30 0 0 {name=l26 sig_type=std_logic lab=mp0}
C {sg13g2_pr/cap_cmim.sym} 1400 200 0 0 {name=CN0 model=cap_cmim w=1.3e-6 l=1.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 170 0 0 {name=l27 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 1400 230 0 0 {name=l28 sig_type=std_logic lab=mn0}
T {1.3 um, not the 1.145 um unit: bit 0 carries a whole on tie, a whole off tie
and its own strap, so a plain unit gave a step 15 to 25 % short on the extraction.
Top plate on the leg, so the Metal5 bottom plate loads the middle node and not the leg} 1440 100 0 0 0.2 0.2 {}
T {BIT 1} 0 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 700 0 0 {name=MS1 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 700 0 0 {name=l29 sig_type=std_logic lab=code1}
C {lab_pin.sym} 120 700 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 670 0 1 {name=l31 sig_type=std_logic lab=mp1}
C {lab_pin.sym} 120 730 0 1 {name=l32 sig_type=std_logic lab=mn1}
T {switch, one 1.8 um finger, with bit 3 for Q at code 10} 140 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 700 0 0 {name=MOP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 700 0 0 {name=l33 sig_type=std_logic lab=code1}
C {lab_pin.sym} 520 700 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 670 0 1 {name=l35 sig_type=std_logic lab=mp1}
C {lab_pin.sym} 520 730 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 700 0 0 {name=MON1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 700 0 0 {name=l37 sig_type=std_logic lab=code1}
C {lab_pin.sym} 720 700 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 670 0 1 {name=l39 sig_type=std_logic lab=mn1}
C {lab_pin.sym} 720 730 0 1 {name=l40 sig_type=std_logic lab=vss}
T {on ties, minimum} 540 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 700 0 0 {name=MTP1 l=0.9u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 700 0 0 {name=l41 sig_type=std_logic lab=code1}
C {lab_pin.sym} 920 700 0 1 {name=l42 sig_type=std_logic lab=tie_well}
C {lab_pin.sym} 920 670 0 1 {name=l43 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 920 730 0 1 {name=l44 sig_type=std_logic lab=mp1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 700 0 0 {name=MTN1 l=0.9u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 700 0 0 {name=l45 sig_type=std_logic lab=code1}
C {lab_pin.sym} 1120 700 0 1 {name=l46 sig_type=std_logic lab=tie_well}
C {lab_pin.sym} 1120 670 0 1 {name=l47 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 1120 730 0 1 {name=l48 sig_type=std_logic lab=mn1}
T {off ties, 0.9 um gate to meet the tie rule at fast_hot} 940 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 600 0 0 {name=CP1[1:0] model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 570 0 0 {name=l49 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 1400 630 0 0 {name=l50 sig_type=std_logic lab=mp1}
C {sg13g2_pr/cap_cmim.sym} 1400 800 0 0 {name=CN1[1:0] model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 770 0 0 {name=l51 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 1400 830 0 0 {name=l52 sig_type=std_logic lab=mn1}
T {minimum units} 1440 700 0 0 0.2 0.2 {}
T {BIT 2} 0 1120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1300 0 0 {name=MS2[1:0] l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1300 0 0 {name=l53 sig_type=std_logic lab=code2}
C {lab_pin.sym} 120 1300 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1270 0 1 {name=l55 sig_type=std_logic lab=mp2}
C {lab_pin.sym} 120 1330 0 1 {name=l56 sig_type=std_logic lab=mn2}
T {switch, two 1.2 um fingers, with bits 0 and 1 for Q at code 7} 140 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1300 0 0 {name=MOP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1300 0 0 {name=l57 sig_type=std_logic lab=code2}
C {lab_pin.sym} 520 1300 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 1270 0 1 {name=l59 sig_type=std_logic lab=mp2}
C {lab_pin.sym} 520 1330 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1300 0 0 {name=MON2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1300 0 0 {name=l61 sig_type=std_logic lab=code2}
C {lab_pin.sym} 720 1300 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1270 0 1 {name=l63 sig_type=std_logic lab=mn2}
C {lab_pin.sym} 720 1330 0 1 {name=l64 sig_type=std_logic lab=vss}
T {on ties, one per four units} 540 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1300 0 0 {name=MTP2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1300 0 0 {name=l65 sig_type=std_logic lab=code2}
C {lab_pin.sym} 920 1300 0 1 {name=l66 sig_type=std_logic lab=tie_well}
C {lab_pin.sym} 920 1270 0 1 {name=l67 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 920 1330 0 1 {name=l68 sig_type=std_logic lab=mp2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 1300 0 0 {name=MTN2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 1300 0 0 {name=l69 sig_type=std_logic lab=code2}
C {lab_pin.sym} 1120 1300 0 1 {name=l70 sig_type=std_logic lab=tie_well}
C {lab_pin.sym} 1120 1270 0 1 {name=l71 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 1120 1330 0 1 {name=l72 sig_type=std_logic lab=mn2}
T {off ties, minimum hv} 940 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1200 0 0 {name=CP2[3:0] model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1170 0 0 {name=l73 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 1400 1230 0 0 {name=l74 sig_type=std_logic lab=mp2}
C {sg13g2_pr/cap_cmim.sym} 1400 1400 0 0 {name=CN2[3:0] model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1370 0 0 {name=l75 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 1400 1430 0 0 {name=l76 sig_type=std_logic lab=mn2}
T {minimum units} 1440 1300 0 0 0.2 0.2 {}
T {BIT 3} 0 1720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1900 0 0 {name=MS3[2:0] l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1900 0 0 {name=l77 sig_type=std_logic lab=code3}
C {lab_pin.sym} 120 1900 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1870 0 1 {name=l79 sig_type=std_logic lab=mp3}
C {lab_pin.sym} 120 1930 0 1 {name=l80 sig_type=std_logic lab=mn3}
T {switch, three 2.0 um fingers, 0.75 um a unit pair, for Q at codes 8 to 10} 140 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1900 0 0 {name=MOP3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1900 0 0 {name=l81 sig_type=std_logic lab=code3}
C {lab_pin.sym} 520 1900 0 1 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 1870 0 1 {name=l83 sig_type=std_logic lab=mp3}
C {lab_pin.sym} 520 1930 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1900 0 0 {name=MON3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1900 0 0 {name=l85 sig_type=std_logic lab=code3}
C {lab_pin.sym} 720 1900 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1870 0 1 {name=l87 sig_type=std_logic lab=mn3}
C {lab_pin.sym} 720 1930 0 1 {name=l88 sig_type=std_logic lab=vss}
T {on ties, one a side} 540 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1900 0 0 {name=MTP3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1900 0 0 {name=l89 sig_type=std_logic lab=code3}
C {lab_pin.sym} 920 1900 0 1 {name=l90 sig_type=std_logic lab=tie_well}
C {lab_pin.sym} 920 1870 0 1 {name=l91 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 920 1930 0 1 {name=l92 sig_type=std_logic lab=mp3}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 1900 0 0 {name=MTN3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 1900 0 0 {name=l93 sig_type=std_logic lab=code3}
C {lab_pin.sym} 1120 1900 0 1 {name=l94 sig_type=std_logic lab=tie_well}
C {lab_pin.sym} 1120 1870 0 1 {name=l95 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 1120 1930 0 1 {name=l96 sig_type=std_logic lab=mn3}
T {off ties, minimum hv, one a side: every tie adds a TopVia1 stack on the leg} 940 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1800 0 0 {name=CP3[7:0] model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1770 0 0 {name=l97 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 1400 1830 0 0 {name=l98 sig_type=std_logic lab=mp3}
C {sg13g2_pr/cap_cmim.sym} 1400 2000 0 0 {name=CN3[7:0] model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1970 0 0 {name=l99 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 1400 2030 0 0 {name=l100 sig_type=std_logic lab=mn3}
T {minimum units} 1440 1900 0 0 0.2 0.2 {}
T {BIT 4} 0 2320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2500 0 0 {name=MS4[2:0] l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 2500 0 0 {name=l101 sig_type=std_logic lab=code4}
C {lab_pin.sym} 120 2500 0 1 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 2470 0 1 {name=l103 sig_type=std_logic lab=mp4}
C {lab_pin.sym} 120 2530 0 1 {name=l104 sig_type=std_logic lab=mn4}
T {switch, three 1.5 um fingers: the width that centres the 15 to 16 step over the corners} 140 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2500 0 0 {name=MOP4[3:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 2500 0 0 {name=l105 sig_type=std_logic lab=code4}
C {lab_pin.sym} 520 2500 0 1 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 2470 0 1 {name=l107 sig_type=std_logic lab=mp4}
C {lab_pin.sym} 520 2530 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2500 0 0 {name=MON4[3:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 2500 0 0 {name=l109 sig_type=std_logic lab=code4}
C {lab_pin.sym} 720 2500 0 1 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 2470 0 1 {name=l111 sig_type=std_logic lab=mn4}
C {lab_pin.sym} 720 2530 0 1 {name=l112 sig_type=std_logic lab=vss}
T {on ties, one per four units, part of the load that sets the step} 540 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2500 0 0 {name=MTP4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 2500 0 0 {name=l113 sig_type=std_logic lab=code4}
C {lab_pin.sym} 920 2500 0 1 {name=l114 sig_type=std_logic lab=tie_well}
C {lab_pin.sym} 920 2470 0 1 {name=l115 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 920 2530 0 1 {name=l116 sig_type=std_logic lab=mp4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 2500 0 0 {name=MTN4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 2500 0 0 {name=l117 sig_type=std_logic lab=code4}
C {lab_pin.sym} 1120 2500 0 1 {name=l118 sig_type=std_logic lab=tie_well}
C {lab_pin.sym} 1120 2470 0 1 {name=l119 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 1120 2530 0 1 {name=l120 sig_type=std_logic lab=mn4}
T {off ties, minimum hv, one a side: every tie adds a TopVia1 stack on the leg} 940 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 2400 0 0 {name=CP4[13:0] model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 2370 0 0 {name=l121 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 1400 2430 0 0 {name=l122 sig_type=std_logic lab=mp4}
C {sg13g2_pr/cap_cmim.sym} 1400 2600 0 0 {name=CN4[13:0] model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 2570 0 0 {name=l123 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 1400 2630 0 0 {name=l124 sig_type=std_logic lab=mn4}
T {minimum units, 14 pairs} 1440 2500 0 0 0.2 0.2 {}
T {TIE WELL} 0 2920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3100 0 0 {name=MD1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 3100 0 0 {name=l125 sig_type=std_logic lab=tie_well}
C {lab_pin.sym} 120 3100 0 1 {name=l126 sig_type=std_logic lab=vout}
C {lab_pin.sym} 120 3070 0 1 {name=l127 sig_type=std_logic lab=vout}
C {lab_pin.sym} 120 3130 0 1 {name=l128 sig_type=std_logic lab=tie_well}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3100 0 0 {name=MD2 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 3100 0 0 {name=l129 sig_type=std_logic lab=divider_low}
C {lab_pin.sym} 420 3100 0 1 {name=l130 sig_type=std_logic lab=tie_well}
C {lab_pin.sym} 420 3070 0 1 {name=l131 sig_type=std_logic lab=tie_well}
C {lab_pin.sym} 420 3130 0 1 {name=l132 sig_type=std_logic lab=divider_low}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 3100 0 0 {name=MD3 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 3100 0 0 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 3100 0 1 {name=l134 sig_type=std_logic lab=divider_low}
C {lab_pin.sym} 720 3070 0 1 {name=l135 sig_type=std_logic lab=divider_low}
C {lab_pin.sym} 720 3130 0 1 {name=l136 sig_type=std_logic lab=vss}
T {DUMMIES} 1000 2920 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1100 3100 0 0 {name=CDP[29:0] model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 3070 0 0 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 3130 0 0 {name=l138 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 3100 0 0 {name=CDN[29:0] model=cap_cmim w=1.145e-6 l=1.145e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 3070 0 0 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 3130 0 0 {name=l140 sig_type=std_logic lab=vss}
T {both plates on vss: three units at each end of a half's array and 24 in
its outer column, 3.5 um from the units} 1140 3160 0 0 0.2 0.2 {}
T {three equal diodes, each on its own well: tie_well sits at 2/3 of vout
L 4 um: 2.8 nA from vout at 1.0 V typ} 140 3160 0 0 0.2 0.2 {}
T {Switch width trades Q against the code-0 load. The trimmed codes lie between about 4 and 12, so
only bits 0 to 3 are sized for Q, to 88 or more at slow_cold up to code 10. Bit 4 is sized for its step.
Its switch loads its middle nodes far less than the lower bits load theirs, so each of its pairs steps
more: with 15 pairs the 15 to 16 step was 0.7 to 1.3 LSB long, so it has 14. The extraction gives
12.85 fF at code 0 and a 24.3 fF range at typ. Q at slow_cold is 103 at code 8, 89 at code 10,
83 at code 11, 74 at code 12 and about 37 from code 16 up. With 0.5 um a pair on bits 0 to 3 and 15
pairs on bit 4, code 0 read 11.88 fF and Q at slow_cold 69 at code 8.
Each finger has one contact a side, with the rfp-side via below it and the rfn-side via above,
so the two sides face each other over little more than the contact. Contacts over half of each
wide finger cost 0.3 fF at code 0. One contact adds about 25 Ohm to a 2.0 um finger (1.0 kOhm at
slow_cold), which the models do not see.
Fingers stop at 2.0 um and every device is repeated rather than widened.} 0 3300 0 0 0.2 0.2 {}
T {The off ties sit on tie_well, not on vout. With the well on vout a minimum hv PMOS passes
0.04 pA at slow_cold and the operating point falls back to a transient start. At 2/3 of vout
each tie is about 23 MOhm at typ, 2 to 3 GOhm at slow_cold and 0.9 MOhm at fast_hot.
A tie runs across its unit, so an off bit's branch has Q = w R Cu (Cu + x) / x, where x is the
middle node's load to ground. Q of 40 needs R above 40 x / (w Cu (Cu + x)), which every bit
meets at every corner. Bits 0 and 1 need the most, because their middle nodes are about as heavy
as their units, so their ties have a 0.9 um gate (4.3 MOhm at fast_hot) where a 0.45 um one gives
0.9 MOhm.
Measured at fast_hot from the loss each bit's ties add at code 0, the branch Q is 78, 118, 83, 183
and 372 for bits 0 to 4. Bit 1 read 35 with a 0.45 um gate.
One off tie a side on every bit. Each tie reaches the leg through a TopVia1 stack and a TopMetal1
finger. Leaving the fingers out of the layout took 1.3 fF off code 0.} 0 3500 0 0 0.2 0.2 {}
T {The on ties hold an on bit's middle nodes at 0 V, one a side on bits 0 to 3 and four on bit 4.
One per two units cost 0.9 fF more at code 0. A second tie a side on bit 3 cost 0.16 fF at code 0,
with the wider bit-4 switch its load called for to keep the 15 to 16 step. Bit 4 keeps four because
its step needs that load. The 7 to 8 step is +0.38 LSB at fast_hot.} 0 3800 0 0 0.2 0.2 {}
