v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SWITCHES} 120 -160 0 0 0.4 0.4 {}
T {GATE COUPLING} 120 160 0 0 0.4 0.4 {}
T {GATE BIAS} 120 460 0 0 0.4 0.4 {}
T {HV CLAMP DIODES} 120 760 0 0 0.4 0.4 {}
T {LV FEED-FORWARD DIODES} 120 1060 0 0 0.4 0.4 {}
T {FLOATING WELL JUNCTIONS} 120 1360 0 0 0.4 0.4 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=rfp}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=rfn}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=vout}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=vss}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=gp1}
C {iopin.sym} -400 0 0 0 {name=p6 lab=gp2}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN1 l=0.13u w=1.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l1 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 220 -30 0 1 {name=l2 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {Least width that keeps about
70% at -15 dBm, because each
um adds to Cp and loads k.} 310 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l5 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 820 -30 0 1 {name=l6 sig_type=std_logic lab=vout}
C {lab_pin.sym} 820 30 0 1 {name=l7 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 820 0 0 1 {name=l8 sig_type=std_logic lab=vout}
T {1.7 x MN1 for the hole
mobility. Wider did not
lower Rp and cost k.} 910 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MN2 l=0.13u w=1.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l9 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 1420 -30 0 1 {name=l10 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 1420 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {Matches MN1.} 1510 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MP2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l13 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 2020 -30 0 1 {name=l14 sig_type=std_logic lab=vout}
C {lab_pin.sym} 2020 30 0 1 {name=l15 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 2020 0 0 1 {name=l16 sig_type=std_logic lab=vout}
T {Matches MP1.} 2110 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 300 0 0 {name=CN1 model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 270 0 1 {name=l17 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 200 330 0 1 {name=l18 sig_type=std_logic lab=rfn}
T {7.6 fF: peak drive 0.80 V at
-15 dBm. Larger caps lowered Rp
but cost Cp and efficiency in
the clamps. Top plate on the
gate node.} 310 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=CP1 model=cap_cmim w=2.8e-6 l=2.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 1 {name=l19 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 800 330 0 1 {name=l20 sig_type=std_logic lab=rfn}
T {12.2 fF: gp1 also carries the
well of DP1, so CP1 is
larger than CN1 for the same k.} 910 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 300 0 0 {name=CN2 model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 270 0 1 {name=l21 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 1400 330 0 1 {name=l22 sig_type=std_logic lab=rfp}
T {Matches CN1.} 1510 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 300 0 0 {name=CP2 model=cap_cmim w=2.8e-6 l=2.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 270 0 1 {name=l23 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 2000 330 0 1 {name=l24 sig_type=std_logic lab=rfp}
T {Matches CP1.} 2110 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MBN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 600 0 0 {name=l25 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 220 570 0 1 {name=l26 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 220 630 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 600 0 1 {name=l28 sig_type=std_logic lab=vss}
T {Minimum device. It ties gn1 to vss
while rfp is high, so the gate's
trough sits at vss and its mean
rises above it. Idle, rfp at vout/2
holds gn1 at vss through a few
hundred kOhm. Its gate is on the
leg, so it is kept minimum.} 310 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MBP1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=l29 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 820 570 0 1 {name=l30 sig_type=std_logic lab=vout}
C {lab_pin.sym} 820 630 0 1 {name=l31 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 820 600 0 1 {name=l32 sig_type=std_logic lab=vout}
T {Mirror of MBN1, but 0.8 um: it must
hold gp1's peak at vout while rfp dips
below vss. At -15 dBm on 100 kOhm MP1's
gate to drain reads 1.45 / 1.46 V (typ /
slow_cold, trimmed); the minimum device
gave 1.50 / 1.52 V with the earlier bank
and 0.6 um 1.48 V at slow_cold. Its gate
is on the leg, so it is no wider.} 910 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MBN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 600 0 0 {name=l33 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 1420 570 0 1 {name=l34 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 1420 630 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 600 0 1 {name=l36 sig_type=std_logic lab=vss}
T {Matches MBN1.} 1510 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MBP2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 600 0 0 {name=l37 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 2020 570 0 1 {name=l38 sig_type=std_logic lab=vout}
C {lab_pin.sym} 2020 630 0 1 {name=l39 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 2020 600 0 1 {name=l40 sig_type=std_logic lab=vout}
T {Matches MBP1.} 2110 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 900 0 0 {name=DN1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 900 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 870 0 1 {name=l42 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 220 930 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 900 0 1 {name=l44 sig_type=std_logic lab=vss}
T {Least hv device. Clamps gn1's peak
against MBN1, so the drive stops
growing at high power (0.92 V at
-10 dBm) and MN1 stays off while
rfp is above vss. Well on vss.} 310 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 900 0 0 {name=DP1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 900 0 0 {name=l45 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 820 870 0 1 {name=l46 sig_type=std_logic lab=vout}
C {lab_pin.sym} 820 930 0 1 {name=l47 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 820 900 0 1 {name=l48 sig_type=std_logic lab=gp1}
T {Least hv device, because its well
floats on gp1 (a port: its
junction is hung on it outside). Longer or
wider left the drive unchanged
and added well.} 910 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 900 0 0 {name=DN2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 900 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 870 0 1 {name=l50 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 1420 930 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 900 0 1 {name=l52 sig_type=std_logic lab=vss}
T {Matches DN1.} 1510 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 900 0 0 {name=DP2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 900 0 0 {name=l53 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 2020 870 0 1 {name=l54 sig_type=std_logic lab=vout}
C {lab_pin.sym} 2020 930 0 1 {name=l55 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 2020 900 0 1 {name=l56 sig_type=std_logic lab=gp2}
T {Matches DP1.} 2110 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=DF1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1200 0 0 {name=l57 sig_type=std_logic lab=vout}
C {lab_pin.sym} 220 1170 0 1 {name=l58 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 220 1230 0 1 {name=l59 sig_type=std_logic lab=vout}
C {lab_pin.sym} 220 1200 0 1 {name=l60 sig_type=std_logic lab=vout}
T {Minimum device. Efficiency moved
under 0.1 point from 0.3 to 1 um,
so the least leg load wins.} 310 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=DF3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1200 0 0 {name=l61 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 820 1170 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1230 0 1 {name=l63 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 820 1200 0 1 {name=l64 sig_type=std_logic lab=rfp}
T {Minimum device, as DF1. Its bulk
is on rfp, in a well of its own.} 910 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=DF2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1200 0 0 {name=l65 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1420 1170 0 1 {name=l66 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 1420 1230 0 1 {name=l67 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1420 1200 0 1 {name=l68 sig_type=std_logic lab=vout}
T {Matches DF1.} 1510 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=DF4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 1200 0 0 {name=l69 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 2020 1170 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1230 0 1 {name=l71 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 2020 1200 0 1 {name=l72 sig_type=std_logic lab=rfn}
T {Matches DF3. Well on rfn.} 2110 1150 0 0 0.2 0.2 {}
T {The four floating n-wells (DF3's on rfp, DF4's on rfn, DP1's on gp1, DP2's on gp2) are
not in this cell: PSP has no well-to-substrate junction and no drawn device here could match a
capacitor in LVS. gp1 and gp2 are ports so that the level above hangs DP1's and DP2's wells on
them, with DF3's and DF4's on rfp and rfn, as the kit's ddnwpsub diodes sized from the drawn
wells: spice/lobrect_rectifier_wells.spice.
Wells on vout (DF1, DF2, MP, MBP) and on vss (DN1, DN2) are not floating and need no element.} 120 1450 0 0 0.2 0.2 {}
