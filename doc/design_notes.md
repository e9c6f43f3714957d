# lobrect design notes

We keep here every design failure met on the way, with its cause and fix, and the sweeps that are
recorded rather than run in CI. Figures are from the schematic, with well junctions and estimated
wire loads, and each names the command that made it.

## Rectifier

The switches (MN1, MN2 at 1.2/0.13 um and MP1, MP2 at 2/0.13 um, two fingers each) have their
gates coupled to the opposite leg by cap_cmim squares of 2.2 um (NMOS, 7.6 fF) and 2.8 um (PMOS,
12.2 fF, larger because the PMOS gate also carries DP's floating well). The hv diodes DP and DN
clamp each gate from vout or vss. The high-impedance bias is a small lv device from each gate to
its rail whose own gate sits on the switch's own leg (MBN1 and MBP1 on rfp, MBN2 and MBP2 on rfn);
MBN is the minimum device and MBP 0.8 um (drawn rectifier, below).
It ties the gate to its rail only in the half cycle when that gate is at its off extreme, so the
gate's mean moves away from the rail and the hv diode's clamp against that pull sets the drive.
With no RF it holds every gate firmly at its rail.

A resistor or an unloaded DC restorer cannot do this. The peak gate-to-drain voltage of a switch
is its peak drive plus twice the gate's mean (measured from the rail) less VOUT, so with the mean at
the rail the 1.5 V stress budget caps the drive near 0.5 V, well short of Vth + 0.3 V. A resistor
in the MOhm range would also carry about 180 fF to the substrate.

Block figures at pav_uw = 20.8 (what reaches the rectifier at -15 dBm) into a held 1.0 V, from
`signoff sim signoff/lobrect.toml rectifier_drive --corner CORNER`. The block benches drive the
rectifier from a floating Thevenin source with a lossless tank that brings the shunt capacitance to
the match's 27 fF, because behind the real coils and bank the harmonics see that capacitance as a
short. With a tuning inductor alone the legs clip and Rp reads 10 to 15 % high.

| Corner | Efficiency | Output current | Peak drive PMOS / NMOS | Worst lv terminal voltage |
|---|---|---|---|---|
| typ | 69.25 % | 14.40 uA | 0.78 / 0.80 V | 1.20 V |
| slow_cold | 70.80 % | | 0.84 / 0.88 V | 1.19 V |
| fast_hot | 66.19 % | | 0.71 / 0.71 V | 1.22 V |

At -17 dBm on 100 kOhm (`make coils`, the rectifier_z bench at typ) the input is Rp = 55.0 kOhm and
Cp = 8.17 fF differential, with the output at 0.946 V. At -10 dBm (pav_uw = 65.8, typ) the hv
diodes hold the peak drive at 0.92 V and the worst lv terminal voltage is 1.28 V. The no-RF current
of the rectifier alone from a held 1.0 V (`rectifier_leak`) is 0.80 nA at typ from gates at
mid-supply (still falling: 1.03, 0.91, 0.80 nA) and 5.9 nA at fast_hot. The rectifier_drive bench
takes about 13 CPU seconds per simulated microsecond.

The two floating wells (DP1 and DP2 on the PMOS gates) are not in the leaf, because no drawn
device matches them in LVS and Magic's IHP extraction has no n-well capacitance. gp1 and gp2 are
ports, and spice/lobrect_rectifier_wells.spice hangs the kit's n-well-to-substrate diode (ddnwpsub)
on each well node from the level above, sized from the drawn wells: 3.00 x 1.60 um (4.68 fF at
0 V). DF3 and DF4 had wells of their own floating on the legs (2.05 x 0.92 um, 2.94 fF at 0 V each)
until they moved into the vout well (drawn rectifier, below); the rfp and rfn ports of the wells
file stay so that the level above hangs it as before. The block figures above are from the cut
with those wells and with MBP at the minimum width.
ddnwpsub adds a fixed 5.6 fF corner term per instance, fitted to large isolation boxes, so the
instances run at mf = 1e-3 with area and perimeter a thousand times the drawn ones. The wells'
vertical PNPs (p+ source, n-well, substrate) are left out. At -10 dBm (typ, schematic) DP1 passes
0.86 uA on average from vout into gp1 and its source junction sees at most 0.69 V; with the kit's
pnpMPA saturation current and gain over DP's 0.102 um2 source, each DP sends about 0.34 nA to the
substrate, 0.7 nA for both against 38.8 uA delivered.

## Drawn rectifier

MN1/MN2 and MP1/MP2 are each a cross-quad of single fingers (half width each, merged by LVS) with
a shorted dummy at each row end, and the rest is drawn once and mirrored about the centre, rfp on the
left and rfn on the right. Each coupling cap sits on its own bottom-plate leg's side, so no leg
crosses the block, and its top plate reaches the far switch gate on a thin Metal5 line. The cell is
143.0 um2 with 23.2 fF of extracted wiring.

| Figure | Schematic | Extraction |
|---|---|---|
| rectifier_drive efficiency, typ / slow_cold / fast_hot | 68.6 / 70.4 / 65.7 % | 68.9 / 69.0 / 68.4 % |
| worst lv terminal voltage at -15 dBm, typ | 1.207 V | 1.215 V |
| rectifier_z at -17 dBm, typ: Rp / Cp | 54.3 kOhm / 8.01 fF | 63.43 kOhm / 12.84 fF |
| no-RF current from 1.0 V, typ | 0.76 nA | 0.99 nA (MBP at minimum, not run again) |

The schematic column is from the cell with MBP at its minimum width and was not run again. The
extraction column comes from `signoff run signoff/lobrect_rectifier.toml` and `signoff sim
signoff/lobrect.toml rectifier_z --corner typ` on the cell of commit a8f9d0f. The block benches
tune their bench-side tank to the cell's own Cp after 600 cycles, because a tank fixed at the schematic's Cp detuned the extraction to
43.5 %, and in the macro the trim does that tuning.

The extracted Cp is 4.2 fF above the schematic's. Removing groups of extracted capacitors and
running rectifier_z again gave its weights: per fF of coupling, rfp to rfn adds 1.0 fF of Cp, a gate
node to its own leg 0.55 fF (and most of the rise in Rp), a leg to a rail 0.25 fF. The first layout
read 13.41 fF and 63.2 kOhm; moving the caps to their own legs' sides and the hv diodes under them
took rfp to rfn from 0.99 to 0.39 fF and own-leg coupling from 3.18 to 1.61 fF. Most of what is
left sits in the quads and the plates, and we estimate about 10.5 fF as the floor for this circuit.

### Stress at -15 dBm and the match's budget

With the lighter bank the better match put the worst lv voltage at -15 dBm on 100 kOhm at 1.502 V
at typ and 1.517 V at slow_cold, MP1 from gate to drain: gp1 peaked about 0.12 V above vout while
rfp dipped about 0.15 V below vss. MBP holds gp1 at vout in that half cycle, so a wider MBP lowers
the peak. Its gate sits on the leg, though, so each um costs the match's budget B, the part that
the bank and wiring must supply (C_total(Rp) - Cp, from tools/match.py's l_match at typ). Function
bench, row stress_function:

| Cell | Stress typ / slow_cold | Output typ / slow_cold |
|---|---|---|
| MBP 0.15 um, fourth bank, code 0 | 1.502 / 1.517 V | 1.250 / 1.268 V |
| MBP 0.3 um (a copy of that extraction) | 1.488 V / not run | 1.249 V |
| MBP 0.3 um, CP 2.5 um (a copy) | 1.489 V / not run | 1.262 V |
| MBP 0.6 um (a copy) | 1.452 / 1.464 V | 1.244 / 1.250 V |
| MBP 0.7 um (a copy) | 1.442 / 1.452 V | 1.241 / 1.244 V |
| MBP 0.6 um, DF3 and DF4 in the vout well | 1.459 / 1.481 V | 1.248 / 1.264 V |
| MBP 0.8 um, DF3 and DF4 in the vout well | 1.447 / 1.463 V | 1.249 / 1.260 V |
| MBP 0.8 um (kept), fifth bank, trimmed codes | 1.447 / 1.463 V | 1.252 / 1.262 V |

A smaller CP did nothing for the peak. The stress rises with the power that reaches the legs, so
0.6 um, which held 1.464 V with code 0 below the slow_cold optimum, read 1.481 V once the match got
closer to it. MBP is 0.8 um. The last row comes from the sign-off run (README, Results).

B from `signoff sim signoff/lobrect.toml rectifier_z --corner typ` on each cell:

| Cell | Rp | Cp | B |
|---|---|---|---|
| MBP 0.15 um | 61.93 kOhm | 12.16 fF | 15.71 fF |
| MBP 0.6 um, its drain riser off the M5 that joins the plates to the trunk | 62.73 kOhm | 12.62 fF | 15.10 fF |
| and DF3, DF4 in the vout well | 62.77 kOhm | 11.37 fF | 16.34 fF |
| and MBP 0.8 um | 63.45 kOhm | 11.59 fF | 15.99 fF |
| MBP 0.8 um with DF3 and DF4 in their own wells (kept) | 63.43 kOhm | 12.84 fF | 14.75 fF |

The floating wells are the largest single loads. Left out of a copy of the rectifier_z deck, DF3's
and DF4's junctions (2.9 fF at 0 V on each leg, mostly sidewall) were worth 1.27 fF of B and DP1's
and DP2's 1.0 fF. Every diode of the rectifier keeps its bulk on its own gate-side terminal in a well
of its own (self body bias), which is what sets the feed-forward and clamp currents, so DF3 and DF4
went back to their own wells on the legs and the 1.24 fF they cost stays in the fixed part. Shrinking
DP's wells saves only about 0.05 fF.

The wiring was cut into pieces by leaving out single vias, to see which piece couples to which
(extraction only). The largest gate-to-own-leg couplings are the bias devices' drains and lines,
about 1 fF in all (MBP2's drain riser alone 0.25 fF); between opposite gates, each quad's g1 and g2
risers (0.15 fF) and the plate and bias lines of the two halves (about 0.1 fF a pair). The
bottom-row rfp line holds 0.6 fF to the rail under it and 0.07 fF to the other leg's drain, and
each leg's two plates hold 1.14 fF to vss. Tried and dropped, as extracted wiring against the
earlier cell's 1.61 fF gate to own leg and 1.64 fF between opposite gates:

- Both gates' risers near the quad's centre over the source spine, each line landing on its nearest
  gate: opposite gates 2.08 fF, own leg 1.75 fF. The same landings with the old risers: 1.64 and
  1.63 fF.
- The bias lines on Metal5 across the trunk: opposite gates 0.22 fF more.
- The bottom-row rfp line on Metal4 or Metal5: own leg 0.33 and 0.39 fF more.
- gp2's bias line on the lower gate track of the PMOS quad: on Metal2 gp2 to rfn went from 0.40 to
  0.68 fF, on Metal4 gp1 to gp2 from 0.79 to 1.04 fF; with CP1's line landing on the bottom-right
  gate as well, B read 15.07 fF against 15.10 fF.

## Coils

`make coils` takes the series coils from the rectifier_z bench at typ. On the schematic (Rp 55.04
kOhm, Cp 8.17 fF) it gave 0.5262 uH per leg and a load Q of 9.14, with 21.19 fF for the bank and
wiring to supply. On the extraction of the kept cell (Rp 63.43 kOhm, Cp 12.84 fF) it gives 0.5611
uH, load Q 9.89 and 27.59 fF in all, of which the bank and the wiring must supply 14.75 fF. With MBP
at its minimum width the extraction gave 0.5551 uH and 15.71 fF. That is the exact L match.

The coils we use are 0.82 of the exact match, 0.4601 uH per leg, since the bank's dummy column
(cap bank, dummy units and centroids); before it they were 0.83, 0.4657 uH (`make coils`, which passes
COIL_FACTOR from the Makefile to tools/match.py and states it in the header of benches/coils.inc).
With the exact match the tester's best code was code 0 at typ and slow_cold, an end of the range
(fixed capacitance of the match, below). Smaller coils need more shunt capacitance to resonate, so
the bank supplies more of it and the best code moves up. The factor is sized on the transistors'
optimum and not on the L-match equations, which put slow_cold's optimum about 2.3 fF too high. At
0.83, with the bank of wider lower bits, trim runs at -17 dBm on 100 kOhm (`signoff sim
signoff/lobrect.toml trim --corner CORNER --at code=N`, extraction, a scratch copy of 93905c5 with
these coils) read:

| Corner | Outputs of the codes run | Best |
|---|---|---|
| typ | 5: 0.9356, 6: 0.9428, 7: 0.9465, 8: 0.9371, 9: 0.9218 V | 7 |
| slow_cold | 3: 0.8970, 4: 0.9267, 5: 0.9365, 6: 0.9387, 7: 0.9318 V | 6 |
| fast_hot | 7: 0.9200, 8: 0.9246, 9: 0.9216 V | 8 |

Those runs started from the old table's precharge, about 45 mV above these levels, and their
remaining errors were 0.03 to 0.27 mV. The trim table (trim codes on the extraction, below) is
the record that counts.

The centre has a price, because the coils are off the exact match and the bank's on bits now
carry current. From the sign-off runs (clean-clone `.ci/run` of 5f0d1db with codes 0, 0 and 1
and the coils of the exact match, against the clean-clone `.ci/run` of 29681f0 with codes 7, 6
and 8), extraction:

| Figure | Exact-match coils | Coils at 0.83 |
|---|---|---|
| sensitivity, typ / worst | 16.06 / 14.96 uA (fast_hot) | 15.98 / 14.87 uA (fast_hot) |
| sensitivity_mismatch, worst of 8 | 16.00 uA | 15.90 uA |
| peak efficiency, typ / worst | 50.5 % at -16 dBm / 47.2 % (fast_hot) | 51.2 % at -14 dBm / 48.4 % (fast_hot, -14 dBm) |
| output on 100 kOhm at -15 dBm, typ / worst | 1.252 / 1.145 V (fast_hot) | 1.226 / 1.126 V (fast_hot) |
| output at -17 dBm on 100 kOhm with the tester's pins, typ | 0.987 V (code 0) | 0.946 V (code 7) |
| current into 1.0 V at -17 dBm, typ (stretch row) | 9.72 uA | 8.86 uA |
| S11 at -17 dBm, typ / slow_cold / fast_hot | -18.7 / -21.2 / -22.2 dB | -17.3 / -17.2 / -20.1 dB |

At -15 dBm and a held 1.0 V the price is 0.5 % of current. The efficiency peak moves from -16 to
-14 dBm and rises by about a point; the sweep's 2 dB steps are coarse, and we have not traced the
shift. At -17 dBm the output falls by 0.36 dB and the stretch row's current by 9 %, close to the
0.35 to 0.41 dB that the L-match equations and the bank's Q predicted.

An earlier cut biased the gates through long hv diodes between opposite gates (DB1, DB2) and kept
the coupling ratio low (1.6 um caps). It gave 65.8 % at typ and 1.29 V of stress, but its Rp at
-17 dBm was 84 kOhm, which pushed the match's load Q to 11.6 and the coils' loss with it, and it
drew 23 nA with no RF. We replaced it with the synchronous bias above.

## Cap bank

Five bits of cap_cmim units, rfp to a unit to a middle node, an sg13_lv_nmos switch to the other
middle node, a unit to rfn. Bits 0 to 3 have 1, 2, 4 and 8 unit pairs and bit 4 has 14 (below).
The switches are 1.0 um (bit 0), one 1.8 um finger (bit 1), two 1.2 um fingers (bit 2), three
2.0 um fingers (bit 3) and three 1.5 um fingers (bit 4), repeated devices with no shared diffusion
and one contact a side. On ties (minimum lv NMOS to vss, gate on the code pin) number 1, 1, 1, 1
and 4 per side for bits 0 to 4, and off ties (minimum hv PMOS from the middle node to its leg) one
a side on every bit. The units are 1.145 um squares (a 1.14 um square is below the MIM.f area).
Bit 0's unit is 1.3 um because it carries a whole tie set, and the off ties of bits 0 and 1 are
0.9 um long.

The off ties' well sits on tie_well, held at 2/3 of vout by three equal lv PMOS diodes (0.15/4 um,
2.8 nA from 1.0 V at typ). With the well on vout the ties were about 1.3 TOhm at slow_cold, the
operating point failed there (gmin and source stepping) and ngspice's transient fallback dropped the
benches' .ic lines. A resistor of 1e10 Ohm from each middle node converged and 1e11 did not; the
lower body bias brings the ties to about 5 GOhm at slow_cold, 30 MOhm at typ and 1 MOhm at fast_hot,
and the operating point now converges at every code and corner, bank alone and whole macro.

Each tie runs from its middle node to its leg, in parallel with the unit, so its loss is smaller than
that of a tie to ground. An off bit's branch has Q = w R Cu (Cu + x) / x, so Q of 40 needs R above
40 x / (w Cu (Cu + x)). The plan's 40/(w x), written for a tie to ground, would fail bits 1 to 4 at
fast_hot. We check the rule on the extraction at code 0: each bit's branch Q is its share of the
bank's capacitance (the drop when its units are taken out) over the conductance its off ties add
(the drop when they are taken out and their middle nodes are held at the same DC through 1 H).

| Bit | Branch C, fast_hot | Branch Q, fast_hot | Branch Q, typ / slow_cold |
|---|---|---|---|
| 0 | 0.503 fF | 78 | 349 / 375 |
| 1 | 0.654 fF | 118 | 442 / 458 |
| 2 | 1.057 fF | 83 | 789 / 1050 |
| 3 | 2.180 fF | 183 | 1674 / 2191 |
| 4 | 2.605 fF | 372 | 2117 / 2344 |

These come from the netlists of the bank bench's runs on the extraction of the kept bank, with a
scratch script that is not part of the project. The same script gives 76, 108, 84, 189 and 397 at
fast_hot on the fifth bank, the figures recorded for it.

With a 0.45 um gate, bit 1 read 35 at fast_hot, on the fourth bank and on the fifth, so its ties
now have the 0.9 um gate of bit 0. That cost 0.01 fF at code 0.

Each off tie reaches its leg through a TopVia1 stack and a TopMetal1 finger, about 0.65 fF on the
leg, so the two and four ties a side of bits 3 and 4 cost 1.4 fF at code 0. One tie a side, switch
contacts over half of each wide finger and the dummy units 1 um further from the leg strap took
code 0 from 18.27 to 15.51 fF at typ.

The two contacts of a switch finger face each other across the gate, so their Metal1 and via pads
couple the middle nodes of one bit. In the differential mode that coupling loads each middle node
with twice its value, and 1.54 fF of it made 0.84 fF of code 0 at typ. Each finger now has one
contact a side, with the rfp-side via below it and the rfn-side via above, which took the coupling
to 1.03 fF and code 0 down by 0.27 to 0.30 fF. A contact adds about 17 Ohm (the kit's extraction
value), so a 2.0 um finger gains about 25 Ohm on 1.01 kOhm at slow_cold and 0.79 kOhm at typ with
0.8 V on its gate. That lowers an on bit's Q by about 3 % at slow_cold and 4 % at typ. The models
do not see the contact count, so the bench figures below do not show it.

Bank C and Q per code with 0.8 V on the code pins, from `signoff sim signoff/lobrect.toml bank
--corner CORNER` on the drawn bank, extraction:

| Corner | Code 0 | Range | Worst step | Q at codes 0 / 2 / 4 / 6 / 8 / 10 / 12 / 16 / 31 |
|---|---|---|---|---|
| typ | 12.53 fF | 24.33 fF | 0.35 LSB | 1826 / 340 / 161 / 140 / 142 / 123 / 103 / 53 / 51 |
| slow_cold | 12.82 fF | 26.91 fF | 0.35 LSB | 2071 / 252 / 113 / 98 / 102 / 88 / 73 / 37 / 36 |
| fast_hot | 12.71 fF | 21.28 fF | 0.38 LSB | 291 / 209 / 156 / 147 / 144 / 131 / 121 / 63 / 65 |

The codes in use lie between about 3 and 12 once the coils set the centre (Coils, below), so the
switches of bits 0 to 3 are sized for Q there. Each width is set by the code that binds it: bit 3
by codes 8 to 10, bit 0 with bit 3 by code 9, bit 1 by code 10 and bit 2 with bits 0 and 1 by
code 7. Q at slow_cold is 88 or more at every code up to 10 and 82.8 at code 11, and falls to 73.8
at code 12. At typ and fast_hot it stays at 80 or more up to code 15. The fifth bank, with 0.5 um
of switch per pair on bits 0 to 3, read 98 at code 4 and 69 at code 8 at slow_cold. Widening only
the bits in use cost 0.65 to 0.70 fF at code 0, against about 1.7 fF for the same Q from every
bit. The LSB is 0.785, 0.868 and 0.687 fF at typ, slow_cold and fast_hot.

With the wider lower bits, 15 pairs on bit 4 made the 15 to 16 step 0.7 to 1.3 LSB long, and a
6.0 um bit-4 switch still did not bring it in while costing 0.6 fF more at code 0. Bit 4 has 14
pairs, and its switch width centres that step over the corners (-0.33 LSB at slow_cold, +0.32 LSB
at fast_hot). The range is about 8 % smaller than the fifth bank's. Bit 3 lost its second on tie a
side, which saved 0.16 fF at code 0 with the narrower bit-4 switch that it allowed. The worst step
is 7 to 8 at fast_hot (+0.38 LSB).

Sizings tried, all on the extraction. Q is at slow_cold and the worst step is the largest of the
three corners (bits 0 / 1 / 2 / 3 switch; bit 4 switch):

| Sizing | Code 0, typ / slow_cold / fast_hot | Q at 4 / 6 / 8 / 10 / 12 | Worst step |
|---|---|---|---|
| fifth bank | 11.88 / 12.12 / 12.13 fF | 98 / 72 / 69 / 56 / 55 | 0.35 LSB |
| 0.8 / 1.6 / 2x1.5 / 3x2.0; 14 pairs, 3x1.2 | 12.43 / 12.71 / 12.61 fF | 143 / 111 / 103 / 86 / 80 | 0.84 LSB |
| same; bit 4 3x1.6 | 12.76 / 13.05 / 12.92 fF | 146 / 114 / 105 / 87 / 81 | 0.41 LSB |
| same; 15 pairs, 3x2.0 | 13.28 / 13.59 / 13.42 fF | 150 / 117 / 107 / 89 / 83 | 1.34 LSB |
| 1.1 / 2.0 / 2x1.3 / 4x1.6; 3x1.8 | 13.11 / 13.43 / 13.25 fF | 128 / 112 / 109 / 95 / 79 | 0.44 LSB |
| 1.0 / 1.8 / 2x1.2 / 3x2.0, one on tie on bits 3 and 4; 3x1.6 | 12.28 / 12.55 / 12.47 fF | 111 / 97 / 101 / 87 / 72 | 0.64 LSB |
| 1.0 / 1.8 / 2x1.2 / 3x2.0, one on tie on bit 3; 3x1.5 (kept) | 12.53 / 12.82 / 12.71 fF | 113 / 98 / 102 / 88 / 73 | 0.38 LSB |
| 0.9 / 1.8 / 2x1.2 / 3x1.9, one on tie on bit 3; 3x1.4 | 12.30 / 12.57 / 12.48 fF | 111 / 97 / 95 / 83 / 70 | 0.46 LSB |

The last row is 0.25 fF lighter at code 0, but its lowest Q over codes 1 to 10 is 83 and its 7 to
8 step 0.46 LSB, too thin a margin on both. The cell is 1134.9 um2 with 71.24 fF of extracted
wiring (`signoff run signoff/lobrect_capbank.toml`, SIGNOFF PASS).

The fifth bank had 0.5 um of switch per pair on bits 0 to 3 and 15 pairs on bit 4 at 0.3 um per
pair, and read 11.88, 12.12 and 12.13 fF at code 0. The
third bank (0.7 um per pair on every bit) read 15.51, 15.93 and 15.50 fF at code 0 and the fourth
(0.5 um per pair on every bit) 13.45, 13.75 and 13.60 fF. The first cut's steps were off by up to 1.4 LSB. On the second drawn bank (18.27 fF at
code 0, typ) the schematic read 9.72 fF and the drawn devices with every extracted wiring capacitor
removed 8.88 fF. The rest was wiring: the legs' TopMetal1 strap and Metal4 rail (3.9 fF of code 0),
the middle nodes' straps and buses (2.9 fF) and each switch's own Metal1 from drain to source
(1.9 fF). The first drawn bank, with TopMetal1 sheets and a dummy ring on the legs' Metal5, read
23.5 fF at code 0.

Switch width against code 0 and Q (schematic, with the fixed pair then still in): 0.7 um per pair
gave 10.8 fF and a lowest Q of 73 over codes 8 to 20 at slow_cold, 0.8 um 11.5 fF and 85, 0.9 um
12.2 fF and 97.

### Bit 4 on the fifth bank

On the fifth bank, bit 4 carried half of the off-state load, so its switch was where width bought
the most code-0 capacitance. An off pair adds Cu x / (Cu + x) and an on pair about Cu, so a pair's step is
Cu^2 / (Cu + x) and falls as the middle node's load x grows. A narrower bit-4 switch therefore
makes each of its pairs heavier in step, and with 16 pairs the 15 to 16 step grows. We dropped one
pair and sized the switch so that 15 pairs make the step: with 0.3 um per pair a bit-4 pair steps
5, 5 and 9 % more than a pair of bits 0 to 3 at typ, slow_cold and fast_hot. The spread over the
corners sets the width, since fast_hot wants a wider switch than slow_cold. Each row is the bank
deck on that layout's extraction, with the switch contacts still over half of each wide finger:

| Bit-4 switch | Code 0, typ / fast_hot | Step 15 to 16, typ / slow_cold / fast_hot |
|---|---|---|
| 3.0 um (0.2 um per pair) | 11.56 / 11.80 fF | +0.49 / +0.37 / +0.97 LSB |
| 4.5 um (0.3 um per pair, kept) | 12.16 / 12.39 fF | -0.06 / -0.13 / +0.42 LSB |
| 5.4 um (0.36 um per pair) | 12.45 / 12.64 fF | -0.36 / not run / +0.05 LSB |

With 15 pairs and one contact a side the bank is 1.57, 1.63 and 1.47 fF lighter at code 0 than the
fourth bank (typ, slow_cold, fast_hot), and 6 % smaller. Q from code 16 up falls to 42, 30 and 53
at worst, against 59 or more on the third bank.

Q of 85 over codes 0 to 11 at every corner is not met, and it was not met on the fourth bank
either (77, 54 and 91 at code 11). Slow_cold sets it: bits 0 to 3 need about 0.8 um of switch per
pair, and bit 4 then needs about 0.48 um per pair to keep the 15 to 16 step, which puts code 0 at
13.82, 14.16 and 13.91 fF (the extracted netlist of the 4.5 um row above with the switches
scaled, Q 124, 89 and 132 at worst over codes 0 to 11). A lighter code 0 and that Q cannot both be
had from switch width, so the kept bank takes the lighter code 0. Its Q is 87 or more over codes 0
to 4 at every corner and falls to 61 at code 7 at slow_cold.

A middle way does not meet either aim. Bits 0 to 3 at 0.6 um per pair with bit 4 at 0.39 um per
pair give a worst Q over codes 0 to 11 of 89 at typ and 103 at fast_hot but 63 at slow_cold, with
code 0 at 12.50, 12.76 and 12.70 fF (extracted netlist with the switches scaled).

Trials on the legs' wiring that we dropped:

- Moving the off ties' stacks outside the tie_well well, on a Metal2 rail, shortened the TopMetal1
  fingers but raised the legs' wiring to vss from 3.18 to 3.83 fF a side.
- Joining the off ties of one side on a Metal2 line with a single stack to the strap left code 0
  where it was and put the 3 to 4 step at 0.49 LSB at typ and 0.71 LSB at fast_hot, because the
  fingers' coupling to the middle nodes of bits 0 and 1 is part of their step.
- Narrowing the strap to one column over the gaps between the islands moved code 0 by 0.01 fF.
- The dummy units cost only 0.18 fF a side on the legs.

### Dummy units and centroids

Each bit is one island of units on its own Metal5 bottom plate beside its band of switches and ties.
The rfp and rfn halves are mirrored, so each bit's two halves share one centroid in x, but the bits'
centroids lie at different heights in one column.

The array of each half has dummy units on vss on three sides: a row of three units at each end and a
column of 24 units along the outer long side, 3.5 um from the units. The column shares one Metal5
plate and one TopMetal1 pad with the end rows, which tie both plates to vss through their p-taps.
Every dummy has its own TopVia1, because a dummy whose top plate floats breaks MIM.h and leaves a
node with no DC path, which ngspice rejects. The schematic lists the 60 dummies (CDP, CDN), and LVS
drops them as shorted devices, so it does not count them.

A dummy's TopMetal1 must keep 1.64 um from the leg's strap, so a dummy column sits 2.14 um or more
from the units, where it loads the strap and the bottom plates. On the third bank an outer column at
2.14 um added 1.04 fF at code 0 (typ) and took S11 at slow_cold, code 0, from -12.6 to -9.37 dB. At
3.5 um it added 0.33 fF. On the kept bank the column at 3.5 um adds 0.31 fF at code 0 at every
corner and leaves the range, the steps and Q where they were (`signoff sim signoff/lobrect.toml bank
--corner CORNER`, extraction, b9dcc38 against the merged column):

| Corner | Code 0, without / with | LSB, without / with | Worst step, without / with | Q at the trimmed code, without / with |
|---|---|---|---|---|
| typ | 12.53 / 12.85 fF | 0.785 / 0.784 fF | 0.35 / 0.35 LSB | 126 / 129 (code 7) |
| slow_cold | 12.82 / 13.13 fF | 0.868 / 0.867 fF | 0.35 / 0.35 LSB | 98 / 100 (code 6) |
| fast_hot | 12.71 / 13.02 fF | 0.687 / 0.686 fF | 0.38 / 0.38 LSB | 144 / 146 (code 8) |

The cell grew from 1134.9 to 1570.9 um2, and its extracted wiring from 71.24 to 72.66 fF (`signoff
run signoff/lobrect_capbank.toml`, SIGNOFF PASS).

The inner long side faces the bands and has no dummies. Each bit's Metal5 strap to its middle-node
bus crosses that gap, and so do the off ties' TopMetal1 fingers and via stacks on the leg, so a dummy
there would sit on them. Its units' inner neighbours are those straps, the same for every bit.

The column moves every code down by about 0.4 (0.31 fF over the LSB), so the coils went from 0.83
to 0.82 of the exact match (0.4601 uH per leg) to bring the codes back. The trim table was then
made again by the production trim on the model (Trim procedure, below).

We do not split the bits about a common centroid:

- Splitting a bit about the array's centre needs a second off tie and band for each half, or a link
  of about 30 um between the halves on each middle node. On a bank with one on tie a bit, leaving
  the off ties' TopMetal1 fingers out of the layout took 1.3 fF off code 0, so each further tie
  costs about 0.25 fF.
- What it would buy is small. The kit's cmim mismatch is 1 % / sqrt(area in um2) per device,
  0.87 % for a unit, so the 15 to 16 step spreads by about 0.03 LSB (one sigma). A linear gradient
  across the 25 um between the centroids of bits 0 and 4 would have to reach 25 % per mm to move
  bit 4 by 0.1 LSB.
- The trim picks its code by measurement, so a static bit error moves the chosen code but not the
  match.

## Fixed capacitance of the match

The match's whole shunt capacitance is set by the rectifier's Rp and the balun (about
1/(w sqrt(Rp Rs)), 27.6 fF on the extraction). The plan gave its fixed part 16 fF (rectifier 9 fF,
bank at code 0 5 fF, wiring 2 fF) so that the nominal code would sit between 8 and 23. Drawn and
extracted, the fixed part is 26.2 fF at typ: the rectifier's Cp 12.84 fF, the bank at code 0
11.88 fF and 1.5 fF of top-level wiring. With the coils of benches/coils.inc the capacitance that
resonates them against the rectifier's Rp is 27.59, 27.61 and 27.56 fF at typ, slow_cold and
fast_hot (Rp 63.43, 65.91 and 60.56 kOhm, Cp 12.84, 12.86 and 12.82 fF, from `signoff sim
signoff/lobrect.toml rectifier_z --corner CORNER`), so the bank and the wiring must supply 14.75 fF
at every corner.

| Layouts | Rectifier Cp | Bank at code 0 | Fixed part | S11, typ / slow_cold / fast_hot |
|---|---|---|---|---|
| schematic, first cut | 8.17 fF | 8.36 fF | 18.0 fF | |
| schematic, binary bank without the fixed pair | 8.01 fF | 9.72 fF | 19.2 fF | |
| first (sheets and a dummy ring on the legs) | 13.41 fF | 23.51 fF | 38.4 fF | |
| second | 12.16 fF | 18.27 fF | 31.9 fF | -6.8 / -6.0 / -7.7 dB at code 0 |
| third | 12.16 fF | 15.51 fF | 29.2 fF | -14.9 / -12.6 / -17.8 dB at code 0 |
| fourth bank | 12.16 fF | 13.45 fF | 27.1 fF | -24.1 / -36.6 / -19.0 dB at code 0 |
| fifth bank, MBP 0.8 um (kept) | 12.84 fF | 11.88 fF | 26.2 fF | -18.7 / -21.2 / -22.2 dB at the trimmed codes |

S11 at -17 dBm comes from `signoff sim signoff/lobrect.toml match --corner CORNER --at code=0` on
the second layouts and from the sign-off runs on the others (the fourth from `.ci/run` on 54b30b2,
the kept one from the README's run).

The bank's off-state load is the larger part of the fixed capacitance. Each off unit pair adds
about 0.3 fF through its switch's junctions and ties, so 31 pairs gave about 9 fF even with no
wiring (8.88 fF measured on the second bank with every extracted wiring capacitor removed), and the
wiring of the bands of switches and ties adds the rest. On the rectifier, DF3's and DF4's wells
cost 1.24 fF of B and MBP's 0.8 um another 0.96 fF (drawn rectifier, above).

The fifth bank took 1.57 fF off code 0 at typ, but MBP took 0.96 fF out of B for the stress row, so
the tester's best code moved up by less than one code. With the coils of the exact match the trim
kept code 0 at typ and slow_cold and code 1 at fast_hot, and a parabola through codes 0, 1 and 2
put the best output at code 0.2, -1.2 and 0.8. The coils at +10 % or the cmim at +10 % would move
the optimum further below code 0, where no code reaches it. Three attempts on the bank and the
rectifier did not move it:

| Attempt | Change | Best code from the parabola, typ / slow_cold / fast_hot |
|---|---|---|
| 1 | third bank, one off tie a side and contacts over half of each finger (15.51 fF at code 0) | below 0 at every corner (codes 0 and 1 read 0.968 / 0.938, 0.957 / 0.908 and 0.940 / 0.926 V) |
| 2 | fourth bank, 0.5 um of switch a pair (13.45 fF) | -0.06 / -1.0 / +0.4, broke stress_function |
| 3 | fifth bank, bit 4 on 15 pairs with 0.3 um a pair (11.88 fF), MBP 0.8 um | 0.2 / -1.2 / 0.8 |

Each attempt stopped at a row that must hold. The bank's Q sets its switch width (Q at slow_cold
falls below 80 from code 5 up on the fifth bank), the stress row sets MBP, and the self-biased wells
of DF3 and DF4 stay. About 1.5 fF more would have to leave the fixed part for the best code at
slow_cold to sit two codes clear of code 0. The coils are off chip, so they now set the centre
instead (Coils, above), and the codes are 7, 6 and 8.

### A lighter bank, not kept

A fourth bank took 0.5 um of switch a unit pair instead of 0.7 um and one on tie per four units
(1, 1, 1, 2 and 4 a side) instead of one per two. It drew clean (1081.3 um2, 74.2 fF of wiring, LVS
match, bank_q met) and its bank bench on the extraction gave:

| Corner | Code 0 | Range | Worst step | Q at codes 2 / 8 |
|---|---|---|---|---|
| typ | 13.45 fF | 26.0 fF | 0.20 LSB | 203 / 105 |
| slow_cold | 13.75 fF | 28.7 fF | 0.20 LSB | 143 / 75 |
| fast_hot | 13.60 fF | 22.8 fF | 0.34 LSB | 169 / 108 |

One on tie a bit saved another 0.4 fF but put the 7 to 8 step at +0.47 LSB at fast_hot. Even 2.1
fF lighter, the tester still kept code 0 at every corner (`make trim-table START="1 1 1"`, extraction):

| Corner | Outputs of codes 0, 1 and 2 | Best output from a parabola |
|---|---|---|
| typ | 1.0016, 0.9930, 0.9691 V | code -0.06 |
| slow_cold | 1.0104, 0.9879, 0.9504 V | code -1.0 |
| fast_hot | 0.9545, 0.9535, 0.9425 V | code +0.4 |

The better match raised most rows. `.ci/run` in a clean clone of 54b30b2 gave S11 of -24.1, -36.6
and -19.0 dB, sensitivity 16.37, 16.56 and 14.99 uA, peak efficiency 51.7, 52.5 and 47.4 % (typ,
slow_cold, fast_hot) and 10.05 uA at -17 dBm, which meets the stretch row. It also put the lv stress
at -15 dBm at 1.502 V at typ and 1.517 V at slow_cold, on MP1 from gate to drain, against 1.5 V:
the legs swing further when more power arrives, and the PMOS gate swing grows with them. That run
ended SIGNOFF FAIL on stress_function, so the bank went back to the third layout. The lighter bank
can return only with the rectifier's gate coupling sized again for the larger swing, which moves
Rp, Cp and the coils with it.

## Limiter

Three sg13_lv_pmos diodes (1/16 um) feed a 3.7 MOhm rppd resistor (0.5 x 7200 um, drawn as 90
straight legs of 80 um joined on Metal1), whose top drives a 6/2 um sg13_lv_nmos shunt. The top
diode's bulk is on vout, and the two lower ones use self body bias (bulk on the drain, each in its
own well), which steepens the knee. Three diodes are the fewest that hold the current from 1.0 V to
20 nA at typ. The two floating wells are 18.32 x 3.10 um as drawn (the generator's guard ring sets
them), 29.8 fF each at 0 V, and hang on the ports stack2 and gate from the level above
(spice/lobrect_limiter_wells.spice).

The schematic shows the resistor as its 90 legs. One 7200 um rppd puts half of its poly
capacitance on the gate node and gave a phase margin 10 degrees below the extraction's.

Drawn limiter, from `signoff run signoff/lobrect_limiter.toml` (extraction) and `signoff sim
signoff/lobrect.toml BENCH --schematic` (schematic):

| Corner | Phase margin, schematic / extraction | Current at 1.0 V | Voltage at 15 uA | Voltage at 35 uA |
|---|---|---|---|---|
| typ | 114.2 / 115.3 deg | 18.30 / 18.30 nA | 1.714 / 1.714 V | above 1.8 V |
| slow_cold | 105.6 / 106.8 deg | 1.348 / 1.348 nA | above 1.8 V | above 1.8 V |
| fast_hot | 125.2 / 126.1 deg | 883.7 / 883.5 nA | 1.440 / 1.440 V | 1.643 / 1.643 V |

The extraction's phase margins come from the loop bench as it now sweeps, from 1.0 V up; the
schematic's came from the earlier sweep up from 0 V, which at slow_cold needed ngspice's transient
operating point (0.5 degrees lower there on the extraction).

The cell is 8,230 um2. Its extracted wiring is 839 fF, of which 792 fF sits on the 90 resistor
body nets, which float and load nothing; the real nets carry 47.4 fF.

The clamp cannot be held by this topology together with the 1.0 V rows. With the output held and
the limiter removed, the rectifier pushes 32.0, 30.2 and 31.3 uA into 1.5 V at -10 dBm (typ,
slow_cold, fast_hot), so the shunt must take 15 to 17 uA at 1.5 V at every corner. Each element of
the stack moves about 0.3 V between fast_hot and slow_cold at 1 nA (0.2 V at 1 uA), more than the
plan's 0.17 to 0.25 V. One diode leaves the shunt on at 1.0 V, two leak 100 nA or more at typ for
any sizing that clamps usefully, and three put the clamp near 1.68 V at typ and 0.16 V higher at
slow_cold. A straight line through the rectifier's output at 1.5 and 1.7 V, crossed with the
limiter's DC curve, predicted the bench's clamp within 25 mV at typ; over about 1,100 sizings so
predicted, those that bring slow_cold to 1.5 V draw 0.36 to 0.84 uA at typ from 1.0 V, 18 to 40
times the budget.

Attempts, in order. Currents are the limiter alone from a held 1.0 V (`limiter_dc`); the clamp is the
whole macro at -10 dBm on 100 kOhm (`clamp`), on the current rectifier unless marked.

| # | Sizing | 1.0 V typ / fast_hot | Clamp typ / slow_cold / fast_hot | Margin typ / slow_cold / fast_hot |
|---|---|---|---|---|
| 1 | two diodes 3/16 um, rppd 3200 um, shunt 10/0.5 um | 645 nA / 28.1 uA | 15 uA at 1.44 V, slow_cold (limiter alone) | |
| 2 | two diodes 1/16 um with bulk on vout, rppd 3200 um, shunt 10/2 um | 75.5 nA / 1.91 uA | 15 uA at 1.77 V, slow_cold (limiter alone) | |
| 3 | three diodes 3/16 um, rppd 2400 um, shunt 8/2 um | 18.7 nA / 533 nA | 1.785 / 1.937 / 1.563 V | 92 / 81 / 107 deg |
| 4 | three diodes 1/6 um, rppd 4800 um, shunt 6/2 um | 16.8 nA / 838 nA | 1.703 / 1.874 / 1.475 V | 92 / 81 / 107 deg |
| 5 | three diodes 1/12 um, lowest one self biased, rppd 7200 um, shunt 6/2 um | 15.5 nA / 847 nA | 1.688 / 1.857 / 1.477 V | 103 / 92 / 117 deg |
| 6 | three diodes 1/16 um, two lower ones self biased, rppd 7200 um, shunt 6/2 um (kept, with well junctions) | 18.3 nA / 880 nA | 1.676 / 1.838 / 1.478 V | 105 / 94 / 119 deg |

Attempt 3's clamp figures come from ngspice on a copy of signoff's clamp deck with the limiter swapped,
as do attempt 4's. At slow_cold attempts 5 and 6 are still falling at the end of the 2 us bench
(6 to 10 mV left), because the gate node is near 1.5 MOhm with the shunt and well capacitance. We
keep attempt 6, which holds the sensitivity and leakage rows, and the clamp row stays on the pending
list with its figures. The limiter loop (`limiter_loop`, T = Y Z with 10 pF, 100 kOhm and the
rectifier taken as 30 kOhm, biased where the limiter draws 15 uA) has a DC gain of 1.6 to 2.8 and
crosses unity below the gate pole.

The kept sizing at the five crossings, limiter alone, from `make limiter-sweep` (a sweep of
`limiter_dc` to 1.8 V):

| Crossing | Current at 1.0 V | Current at 1.8 V | Voltage at 15 uA | Voltage at 35 uA |
|---|---|---|---|---|
| tt 27 C | 18.3 nA | 24.4 uA | 1.71 V | above 1.8 V |
| ss -25 C | 1.35 nA | 3.58 uA | above 1.8 V | above 1.8 V |
| ff 85 C | 880 nA | 58.9 uA | 1.44 V | 1.64 V |
| ss 85 C | 30.9 nA | 14.6 uA | above 1.8 V | above 1.8 V |
| ff -25 C | 19.6 nA | 52.3 uA | 1.59 V | 1.72 V |

## Device stress at -10 dBm

At -10 dBm on 100 kOhm the worst lv terminal voltage is 2.00 V at typ (`signoff sim
signoff/lobrect.toml clamp --corner typ`), MP1 from gate to drain, with the output at 1.68 V. Each
leg swings from about 0.2 V above vout (while its PMOS conducts) to about 0.15 V below vss (while its
NMOS conducts). MP1, MN1 and MBN1 each span a leg and the opposite rail, so one of them always sees
the output plus one such drop. Nothing short of the clamp lowers the figure below 1.5 V. Two
attempts on copies of the rectifier at typ confirm it:

| Attempt | Output | Worst lv terminal voltage | Set by |
|---|---|---|---|
| kept rectifier | 1.676 V | 2.001 V | MP1 gate to drain |
| MBP1 and MBP2 at 0.6 um, the PMOS gates' peak held closer to vout | 1.686 V | 1.916 V | MN1 drain to source (the leg's peak) |
| MN1 and MN2 at 2.4 um, a shallower leg trough | 1.682 V | 1.986 V | MP1 gate to drain |

The row stress_clamp therefore carries out_of_reach in signoff/lobrect.toml, with the three
attempts recorded one a file in doc/attempts/, and follows the clamp.

With the trim codes inside the range (7, 6 and 8), the bank's own devices join the record. In the
field an on bit's switch has its gate at vout, which at -10 dBm is the clamp level, over middle
nodes held within 10 mV of vss. An off bit's middle nodes follow their leg through the unit and
the off tie, up to the leg's peak, while the gate of their on tie sits at 0 V. The clamp bench now
prints the bank's worst terminal voltage (stress_bank_v) beside the whole macro's. From `make
bench-times` on commit 93b4bf8 (clamp bench, extraction; the on switches' figures read from the
same runs' saved code pins and middle nodes):

| Corner | Output | Worst lv device | On bit's switch, gate to source | Bank's worst, off bit's on tie |
|---|---|---|---|---|
| typ | 1.711 V | 1.968 V (MP1, gate to drain) | 1.724 V | 1.883 V |
| slow_cold | 1.884 V | 2.124 V (MP1, gate to drain) | 1.895 V | 2.035 V |
| fast_hot | 1.502 V | 1.769 V (MN2, gate to drain) | 1.509 V | 1.675 V |

Each of them follows the clamp level, as the rectifier's worst does, and stays under it. At -15 dBm
the bank's worst is 1.353, 1.372 and 1.246 V (function bench, same run), inside 1.5 V.

## Code pins during trim

At -17 dBm and slow_cold, with the code pins following vout, the macro stalled at 0.415 V and the
bank had no gate drive, so S11 read -2.2 dB whatever the code. The tester drives the pins itself
during trim, at 0.8 V for a 1 through 10 kOhm (benches/tester_pins.inc), and the match and trim
benches now do the same. At typ this gives S11 of -21.4 dB with the output at 0.974 V (`signoff
sim signoff/lobrect.toml match --corner typ`, schematic with the first-cut bank).

## Trim codes at the corners, schematic

With the bank of binary unit slices and the tester driving the code pins, `make trim-table
START="11 7 15"` ran the trim bench at each corner from a start code, three codes a call, until the
best code had a lower output on each side. Outputs at -17 dBm on 100 kOhm, schematic, each code
settled from a precharge:

| Corner | Code kept | Outputs of the codes run |
|---|---|---|
| typ | 10 | 7: 0.9372, 8: 0.9616, 9: 0.9704, 10: 0.9731, 11: 0.9707, 12: 0.9550 V |
| slow_cold | 9 | 6: 0.9486, 7: 0.9687, 8: 0.9836, 9: 0.9842, 10: 0.9747, 11: 0.9605 V |
| fast_hot | 11 | 8: 0.9030, 9: 0.9137, 10: 0.9235, 11: 0.9276, 12: 0.9269, 13: 0.9242, 14: 0.9146, 15: 0.9069, 16: 0.8838 V |

With those codes S11 is -25.5 dB at typ, -29.3 dB at slow_cold and -18.7 dB at fast_hot (`signoff
sim signoff/lobrect.toml match --corner CORNER`, schematic). Both s11 and trim hold at the three
corners on the schematic. At fast_hot the curve is flat over codes 10 to 13 (4 mV), because the
coils' loss and the rectifier's Rp there make the match broad.

## Trim codes at the corners, extraction

On the extracted rectifier, bank and limiter before the bank's dummy column, with the coils at
0.83 of the exact match, the transistors' own search (then `make trim-table`, now `make
trim-coils`) ran the tester's procedure from the predicted codes 7, 6 and 8 (TRIM_START in the
Makefile). Each call of the trim bench settles a code and both neighbours, and the search stops
when the best code found has a lower output on each side. A best code at 0 or 31 has no neighbour
on one side and is a miss, in the search and in the trim row. benches/trim_table.inc held the
result, with each neighbour's output as its precharge in the trim bench, until the production
trim on the model took over (Trim procedure on the model, below):

| Corner | Code kept | Outputs of the codes run | Margin |
|---|---|---|---|
| typ | 7 | 6: 0.9428, 7: 0.9465, 8: 0.9373 V | 3.66 mV |
| slow_cold | 6 | 5: 0.9363, 6: 0.9384, 7: 0.9318 V | 2.08 mV |
| fast_hot | 8 | 7: 0.9201, 8: 0.9248, 9: 0.9217 V | 3.11 mV |

Each search took one call. The bank's Q at these codes is 126.4, 98.4 and 144.0
(`signoff run signoff/lobrect_capbank.toml`, SIGNOFF PASS).

`make trim-coils` runs the same procedure with both coils at -10 % and +10 % (coil_scale 0.9 and
1.1 in benches/parts.inc, each code run 2700 cycles because the table's precharge lies up to 45 mV
from these outputs), and writes build/sweeps/trim_coils.txt with the nominal case from the trim
table. Outputs at -17 dBm on 100 kOhm, extraction, commit 5eb6fb0:

| Coils | Corner | Code kept | Below, kept, above | Margin | Largest remaining error |
|---|---|---|---|---|---|
| -10 % | typ | 11 | 0.9091, 0.9129, 0.9059 V | 3.77 mV | 0.029 mV |
| -10 % | slow_cold | 9 | 0.8934, 0.9004, 0.9002 V | 0.19 mV | 0.059 mV |
| -10 % | fast_hot | 13 | 0.8966, 0.8980, 0.8968 V | 1.24 mV | 0.183 mV |
| nominal | typ | 7 | 0.9428, 0.9465, 0.9373 V | 3.66 mV | |
| nominal | slow_cold | 6 | 0.9363, 0.9384, 0.9318 V | 2.08 mV | |
| nominal | fast_hot | 8 | 0.9201, 0.9248, 0.9217 V | 3.11 mV | |
| +10 % | typ | 3 | 0.9657, 0.9731, 0.9610 V | 7.43 mV | 0.035 mV |
| +10 % | slow_cold | 2 | 0.9608, 0.9723, 0.9721 V | 0.26 mV | 0.100 mV |
| +10 % | fast_hot | 4 | 0.9391, 0.9395, 0.9354 V | 0.44 mV | 0.193 mV |

No case misses: every kept code has a lower output on both sides, and the codes run from 2
(slow_cold, +10 %) to 13 (fast_hot, -10 %). The bank's Q at slow_cold is 88 or more up to code
10, so slow_cold's code 9 with the coils at -10 % keeps it. The -10 % coils cost 27 to 38 mV of
output at -17 dBm, and the +10 % coils gain 15 to 34 mV, because the exact match lies above the
nominal coils. Where the margin is a few tenths of a millivolt (slow_cold at both ends, fast_hot
at +10 %), two codes are equally good, and either serves. Two searches took two calls, since the
predicted start was one code off.

Before the coils were moved, the same procedure on the fifth bank kept code 0 at typ and
slow_cold (0: 0.9871 and 0.9939 V, 1: 0.9839 and 0.9798 V) and code 1 at fast_hot. The trim row
then compared code 0 with its one neighbour and passed, and the search counted a code outside the
bank as a lower neighbour. Both now fail such a code.

## Start-up with the code pins held low

A run of the start-up testbench at typ with every code pin held at vss (`signoff sim
signoff/lobrect.toml startup --corner typ --at code=0`) stalls: the output reaches 0.664 V after
5 us and rises no further. This is what an MCU would see if it loaded the trim code from its fuses
only after its own reset, so the code pins must follow vout statically from 0 V (see the port table
in the README), and the start-up testbench drives them from vout through 100 kOhm.

## Cold start at -17 dBm

The field starts from a discharged store, with the code pins fed by the fuses from vout through
100 kOhm. The bank then sits at code 0 until vout passes the switch threshold, and with the coils
below the exact match code 0 is a detuned state. `make cold-start` runs the start-up bench at -17
dBm at the three corners with the nominal coils and with the coils at -10 %, each corner with its
trimmed code, and `tools/cold_start.py --power P --coil-scale S` the other points (extraction of
the rectifier, bank and limiter, commit 3340ce8; the records are in build/sweeps):

| Coils | Corner | -18 dBm | -17 dBm | -16 dBm |
|---|---|---|---|---|
| nominal | typ | 0.832 V at most | 0.9 V after 1.539 us | |
| nominal | slow_cold | 0.529 V at most | 0.9 V after 2.015 us | |
| nominal | fast_hot | 0.826 V at most | 0.9 V after 1.329 us | |
| -10 % | typ | | 0.852 V at most | 0.9 V after 1.188 us |
| -10 % | slow_cold | | 0.514 V at most | 0.9 V after 1.553 us |
| -10 % | fast_hot | | 0.856 V at most | 0.9 V after 0.958 us |

A run that does not reach 0.9 V runs 5 us, and its highest output is given. The start-up power on
100 kOhm therefore lies between -18 and -17 dBm with the nominal coils and between -17 and -16 dBm
with the coils at -10 %, at every corner. Slow_cold is the corner that stalls lowest, because its
bank switches turn on last as vout rises. At -15 dBm with the coils at -10 %, slow_cold and
fast_hot reach 0.9 V after 0.935 and 0.659 us, and the typ run stopped in ngspice with 'timestep
too small' at 0.119 us on an off tie of the bank (xdut.xbank.x102); that point was not traced. The
startup row at -15 dBm with the nominal coils is the sign-off's.

With the coils of the exact match and the fifth bank (commit c5c4ce7, codes 0, 0 and 1), -17 dBm
started at every corner in 1.26 to 1.40 us and -19 and -21 dBm did not (0.76 and 0.56 V after
5 us).

Until 65e83a8 the fast_hot runs below -17 dBm stopped in ngspice with 'timestep too small' (at
-19 dBm after 108.9 ns at xdut.xrect.gn2, at -21 dBm after 198.3 ns at vout, third bank). maxord=2,
rshunt=1e12, trtol=1, chgtol=1e-16, a 5 ps step limit, tighter abstol and vntol, and a
raised-cosine source ramp each left at least one point stopped, and a larger gmin or starting from
an operating point instead of uic stopped at the same time. With reltol at 1e-3 instead of the
sign-off's 1e-4 every point ran to 5 us, and at -15 dBm, typ, the time to 0.9 V read 0.694892 us
against 0.694898 us at 1e-4 (code 1, copies of the same run folder). The start-up deck now sets
reltol to 1e-3 for itself, because it measures a crossing time and not a settled level.

## Model

model/lobrect.sv is a real-number SystemVerilog model of the macro. Its inputs are the source's
available power, the frequency, the code, whether the tester or the fuses drive the code pins, the
load (a resistance, a current, or an output held at a voltage), the coils' inductance and Q, and
any pad capacitance on the RF pins. Its outputs are vout, the output current, the efficiency (DC
output power over available power), S11 at the source and the leg swing.

The match is written out. The source's open-circuit peak behind the 1:4 balun is
4 * 10^(-0.5/20) * sqrt(8 * 50 * Pav) in 800 Ohm, the two coils add 2 (wL/Q at 900 MHz + jwL),
and the legs carry the shunt admittance of the rectifier side, the bank's step for the code, the
fixed term and half of each pad. The leg swing is found by bisection on A |1 + Z Y(A)| = voc, and
on a resistive load the output by a second bisection on the rectifier's current against the
load's, each stopped at 1 uV or 40 steps. S11 is the reflection at the balun's secondary, less
the balun's 0.5 dB twice.

The tables come from the corner's own characterisation, on the same netlists as the sign-off (the
model bench and the agreement bench, `signoff sim signoff/lobrect.toml model --corner CORNER`):

- benches/char_rectifier.sp: rectifier with its wells, the leg wires and the bank at code 0, with
  the pins at 0 V as the tester leaves them, driven by a floating sinusoid at the legs and vout
  held at 0.5 to 2.4 V (10 levels). The swing steps from 0.75 to 2.3 times vout (14 steps of 30
  cycles, the first with no RF for the idle current), and each step gives G, C and the output
  current from its last 10 cycles. At the trim condition the last two windows differ by less than
  0.01 fF.
- benches/char_bank.sp: the bank alone, the code stepping through 0 to 31 in one run (30 cycles a
  code) at swings of 1.0, 1.3 and 1.8 V, under the tester's drive (0.8 V through 10 kOhm, vout
  0.95 V) and the fuses' (vout through 100 kOhm, vout 1.0 V).
- benches/char_limiter.sp: the limiter's current from 0 to 2.6 V.
- benches/char_fixed.sp: the whole macro at the trim condition (-17 dBm, 100 kOhm, the table's
  code, tester's drive), 180 cycles from the table's precharge. The legs' capacitance there, less
  what the tables give at the same swing and output, is the model's fixed term.

The tables are read by monotone cubic interpolation along the swing, and linearly between output
levels at the same swing over vout, because the rectifier's conduction threshold moves with vout.

Two choices came from checks against the transistors at typ, on the extraction of b9dcc38 (before
the bank's dummy column), where the transistors' trim search gave 6: 0.9428, 7: 0.9465 and 8:
0.9373 V (vertex of the parabola at code 6.79):

- The bank's bits do not add. The AC bank bench gives code 7 at 18.51 fF, and code 0 plus the
  steps of bits 0, 1 and 2 alone gives 18.84 fF (codes 15 and 31: 0.54 and 0.74 fF short),
  because the coupling between neighbouring middle nodes counts only while one of them floats. The
  first model took the bits alone and put typ's vertex at 7.11. The bank is now run at every code.
- The tables alone leave the trim condition's capacitance 0.23 fF short: the macro's legs read
  32.254 fF at a swing of 1.275 V, the tables 32.024 fF. With the ideal drive the rectifier has no
  harmonic voltage on its legs, which the macro's shunt capacitance does not short completely. With
  the fixed term the model reads 6: 0.9474, 7: 0.9523 and 8: 0.9446 V, vertex 6.89 and curvature
  -12.6 mV against the transistors' -12.9 mV.

At the same point the tables' conductance and output current are both about 12 % above the
macro's, for the same reason, and the two errors largely cancel in the output: the model reads
the trim outputs 3 to 6 mV high. We did not correct them, because at a held 1.0 V the same tables
agree with the transistors within 2 points (model_agreement), and a correction taken at the trim
point would move those.

On the final extraction the fixed term is 0.228, 0.242 and 0.164 fF at typ, slow_cold and
fast_hot (`make trim-table`, which runs the model bench at the three corners; build/model_runs).
The model bench's own figures there:

| Figure (model) | typ | slow_cold | fast_hot |
|---|---|---|---|
| peak efficiency at a held 1.0 V | 51.4 % at -14 dBm | 51.4 % at -14 dBm | 48.7 % at -13.5 dBm |
| range above 80 % of the peak (dr_db) | 9.18 dB (-17.6 to -8.4 dBm) | 9.15 dB | 9.13 dB |
| current into 1.0 V at -15 dBm | 16.02 uA | 16.02 uA | 14.90 uA |
| current into 1.0 V at -17 dBm | 8.87 uA | 8.88 uA | 7.74 uA |
| output on 100 kOhm at -15 dBm | 1.226 V | 1.234 V | 1.127 V |
| output on 100 kOhm at -10 dBm | 1.709 V | 1.886 V | 1.505 V |
| S11 at -17 dBm, table code, tester's pins | -16.30 dB | -16.35 dB | -18.83 dB |

The characterisation simulates 11.3 us of RF a corner (rectifier 4.7 us, bank 6.4 us, macro
0.2 us) and the agreement bench adds 3.3 us of the whole macro; the model itself runs in Icarus in
about 15 s a corner.

## Trim procedure on the model

model/trim_tb.sv is the tester's procedure on the model: -17 dBm at 900 MHz, 100 kOhm on the
output, the code pins driven by the tester, every code from 0 to 31, and the code with the highest
output kept. It runs inside the model bench at each corner with the coils at -10 %, 0 and +10 %,
prints each kept code with its neighbours' outputs, and calls a code at 0 or 31 a miss.
`make trim-table` runs the model bench at the three corners (build/model_runs) and writes
benches/trim_table.inc from the nominal coils' codes, with the model's outputs as the trim bench's
precharge levels; a miss leaves the table as it was. The record, build/sweeps/trim_procedure.txt,
on the final extraction (run on 326c169; afecfc2 commits the table it wrote):

| Coils | Corner | Code | Below, kept, above (model) | S11 (model) |
|---|---|---|---|---|
| -10 % | typ | 11 | 0.9119, 0.9169, 0.9121 V | -12.80 dB |
| -10 % | slow_cold | 10 | 0.9051, 0.9062, 0.9007 V | -13.08 dB |
| -10 % | fast_hot | 13 | 0.8980, 0.9013, 0.9010 V | -14.23 dB |
| nominal | typ | 7 | 0.9442, 0.9492, 0.9431 V | -16.30 dB |
| nominal | slow_cold | 6 | 0.9401, 0.9433, 0.9391 V | -16.35 dB |
| nominal | fast_hot | 8 | 0.9209, 0.9269, 0.9263 V | -18.82 dB |
| +10 % | typ | 3 | 0.9660, 0.9756, 0.9674 V | -17.95 dB |
| +10 % | slow_cold | 3 | 0.9758, 0.9781, 0.9538 V | -21.70 dB |
| +10 % | fast_hot | 4 | 0.9382, 0.9415, 0.9403 V | -25.14 dB |

No case misses, and every coil case keeps a code between 3 and 13. The transistors' own search
(`make trim-coils`, before the bank's dummy column, coils at 0.83, commit 5eb6fb0) kept the same
codes except at slow_cold, where it kept 9 with the coils at -10 % and 2 at +10 %, one below the
model's 10 and 3; its margins there were 0.19 and 0.26 mV, so both codes of each pair are within
a quarter of a millivolt on transistors. The model puts the fast_hot pair 8 and 9 within 0.6 mV.

The trim row then runs the table's codes and their neighbours on transistors (`signoff sim
signoff/lobrect.toml trim --corner CORNER`, extraction, 6d93d80):

| Corner | Below, kept, above (transistors) | Margin | Vertex | Model's outputs, above the transistors' by |
|---|---|---|---|---|
| typ | 6: 0.9394, 7: 0.9436, 8: 0.9357 V | 4.27 mV | 6.85 | 4.8 to 7.4 mV |
| slow_cold | 5: 0.9330, 6: 0.9357, 7: 0.9297 V | 2.71 mV | 5.81 | 7.1 to 9.4 mV |
| fast_hot | 7: 0.9174, 8: 0.9228, 9: 0.9202 V | 2.57 mV | 8.18 | 3.5 to 6.1 mV |

The model's code is the transistors' best at every corner, so the table has no model miss. Its
outputs lie 3.5 to 9.4 mV above the transistors' (the conductance and current error of the model
section), and the trim bench starts each code there. The remaining errors are 0.08 to 0.24 mV at
typ and 0.20 to 0.30 mV at slow_cold, where the three codes fall together from their common
offset, so the margin moves far less than each output. At fast_hot the windows already agree
within 0.02 mV, and two of them move by a few microvolts in opposite directions, for which the
extrapolation gives no bound.

## Bank under the swing

`make bank-swing` prints the bank's C and Q at every code under the trim swing (the model's
tables at the leg swing of its table code, -17 dBm, tester's drive) beside the AC bank bench
(build/sweeps/bank_swing.txt, 6d93d80). The off-bit ties conduct near each leg's peak, so the
swing adds capacitance and takes Q:

| Corner (swing) | Code 0, AC / swing | Table code, AC / swing | Q at the table code, AC / swing |
|---|---|---|---|
| typ (1.26 V) | 12.85 / 13.50 fF | 7: 18.51 / 18.72 fF | 128.6 / 115.4 |
| slow_cold (1.28 V) | 13.13 / 13.66 fF | 6: 18.49 / 18.80 fF | 100.1 / 89.3 |
| fast_hot (1.23 V) | 13.02 / 13.36 fF | 8: 18.73 / 19.16 fF | 146.4 / 101.7 |

The model takes the large-signal figures. At slow_cold the bank's Q under the swing is 89.3 at the
table code and falls below 80 from code 11 up (78.1), and the MSB's codes read about 35 against
the AC bench's 37; the bank's own row (Q of 80 at the trimmed code, AC) does not see the swing.

## Pad budget

No testbench puts a pad on rfp and rfn. `make pad-budget` adds the same capacitance to ground on
each RF pin in the model (0.25 fF steps), runs the production trim at each step with the nominal
coils, and stops once S11 at the kept code passes -10 dB; the budget's point at its corner then
runs on transistors (match bench, `--at cpad=... --at code=...`). Record
build/sweeps/pad_budget.txt, model runs of 326c169:

| Corner | Code inside the bank up to | S11 at -10 dB or lower up to |
|---|---|---|
| typ | 10.00 fF (code 1) | 18.25 fF (code 0, -10.18 dB) |
| slow_cold | 9.00 fF (code 1) | 17.50 fF (code 0, -10.02 dB) |
| fast_hot | 11.00 fF (code 1) | 19.50 fF (code 0, -10.04 dB) |

Beyond the first column the tester keeps code 0, the bank's end, and the match detunes as the pad
grows. The model's budget is 9.0 fF per RF pin, set by slow_cold with the code still inside the
bank. On transistors at that point (slow_cold, 9 fF on each pin, code 1) S11 is -16.31 dB and the
output 0.9493 V, against the model's -16.23 dB and 0.9610 V. On the extraction at slow_cold with
9 fF a pin the trim keeps code 0, so the model's budget does not hold there. The kit's analog I/O
pad with its ESD (about 242 fF a leg) is more than twenty times the budget, and so is a bare 80 um
pad (about 30 fF); the datasheet states the rule.

## Absolute maximum input power

`make abs-max` runs the clamp bench against input power at the three corners (tools/abs_max.py,
record build/sweeps/abs_max.txt). The limiter's gate relaxes over microseconds from its
precharge, so a point that is not settled to 5 mV runs again for 2 us from a secant estimate of
its level, up to three passes. A point whose last two window changes do not shrink has no
extrapolated bound, and counts as settled when each change is below 0.05 mV (typ at -14 dBm
moved by 0.01 to 0.02 mV a window). On the final extraction (started on 61e0cd3 with six
simulations at once; 48 min wall, 12,900 CPU s, then the record rewritten from the same runs with
that rule), output / worst lv terminal voltage / bank's worst, in V:

| dBm | typ | slow_cold | fast_hot |
|---|---|---|---|
| -14 | 1.365 / 1.562 / 1.489 | 1.383 / 1.583 / 1.513 | 1.214 / 1.418 / 1.342 |
| -13 | 1.481 / 1.688 / 1.612 | 1.548 / 1.756 / 1.680 | 1.290 / 1.506 / 1.426 |
| -12 | 1.568 / 1.788 / 1.708 | 1.711 / 1.918 / 1.836 | 1.365 / 1.596 / 1.511 |
| -10 | 1.709 / 1.963 / 1.878 | 1.883 / 2.121 / 2.032 | 1.503 / 1.771 / 1.677 |
| -5 | 1.997 / 2.363 / 2.267 | 2.159 / 2.518 / 2.423 | 1.824 / 2.197 / 2.080 |
| 0 | 2.294 / 2.814 / 2.707 | 2.401 / 2.909 / 2.803 | 2.176 / 2.697 / 2.558 (not settled) |

The kit rates its lv MOS for |Vgs| of 1.65 V at 125 C (SG13G2 Process Specification, Rev. 1.2,
section 2, Process Control Parameters), and we apply that to |Vgd| and |Vds| as well. Every lv
device stays within it up to -14 dBm at every corner, which the datasheet gives as the absolute
maximum input power; at -14 dBm the worst is 1.583 V (slow_cold), above our own 1.5 V budget of
the stress rows. The same sweep before the bank's outer dummy column (commit d64084d) gave the
same rating, with figures within 3 mV of these up to -5 dBm.

## Crossings

`make crossings` runs the sensitivity, match and start-up testbenches on the extraction at four
corners that the specification's ranges allow and the sign-off leaves out, from
sweeps/crossings.toml, which includes signoff/lobrect.toml and adds only the corners (record
build/sweeps/crossings.txt). Each crossing takes the trim code of the main corner with the same
process, and a passive crossing runs at that corner's temperature. The match also runs at the
codes around it, walking outward while the best output or S11 lies at an end, so the code that the
tester would keep at each crossing shows.

On the final extraction (commit 9c5a851, `make crossings JOBS=3`, 22 min wall and 3,200 CPU s
on a shared machine):

| Crossing | Code (borrowed) | Sensitivity | S11 / output at that code | Start-up | Tester's code (best output): S11 there |
|---|---|---|---|---|---|
| slow_hot: ss, 85 C, passives wcs | 6 | 15.56 uA | -18.10 dB / 0.9352 V | 0.784 us | 5 (0.9357 V): -16.92 dB |
| fast_cold: ff, -25 C, passives bcs | 8 | 15.97 uA | -15.93 dB / 0.9404 V | 0.639 us | 9 (0.9409 V): -17.45 dB |
| slow_fast_rc: ss, -25 C, passives bcs | 6 | 14.47 uA | -9.10 dB / 0.8854 V (missed) | 0.767 us | 9 (0.9177 V): -14.97 dB |
| fast_slow_rc: ff, 85 C, passives wcs | 8 | 12.85 uA | -12.94 dB / 0.8877 V | 0.756 us | 5 (0.9199 V): -22.19 dB |

Sensitivity (at least 10 uA) and start-up (at most 5 us) hold at every crossing, the lowest
current being 12.85 uA at ff, 85 C with the passives at wcs, on fast_hot's code. S11 misses at ss,
-25 C with the passives at bcs on slow_cold's code 6 (-9.10 dB), and the codes around it show why:
the cmim corner moves the capacitance that the match needs by about a fifth between wcs and bcs,
which moves the best code by three to four (9 there, 5 at its mirror), while temperature moves it
by about one. A die is trimmed at its own process and passives, so it gets the code that the
tester keeps there, and at that code S11 is -14.97 dB or better at every crossing. The miss is the
cost of borrowing another cap corner's code, which no die does, so it is recorded here and not as
a row; it shows that the trim must run on every die. The codes one either side of the tester's own
also pass at every crossing (-13.23 dB or better), which covers a code drifting by one between the
tester's temperature and the field's. The stretch row's current at -17 dBm misses at every
crossing (8.54, 8.72, 7.06 and 5.87 uA), as it does at typ.

Before the bank's outer dummy column and the coils at 0.82 (commit a14f265 of that work), the same
target gave the same picture: -9.32 dB at slow_fast_rc on code 6 and -15.61 dB at its own best S11.

## Layout rules, our own measurement

We measure two of the kit's layout rules on the drawn cells with our own script (`make
layout-rules`, tools/layout_rules.py, record build/sweeps/layout_rules.txt), for the layout record;
sign-off stays with the kit's DRC. For LU.b we take the largest distance from any point of N+
outside the n-well to a contacted p+ substrate tap. The worst figure is 2.83 um, in the rectifier,
where a single tap strip runs below the NMOS rows. The bank gives 2.62 um and the limiter 1.55 um,
all against 20 um. For the space beside a wide line, only Metal5 in the rectifier (1.50 um) and the
bank (0.60 um) and Metal1 in the limiter (2.12 um) have a wide line with a facing run above 1 um,
all well above 0.24 and 0.22 um. No cell draws a line wider than 10 um, and none uses TopMetal2.
A line faces a wide one over the longest stretch where it lies within the space, as one merged
shape even where its edge steps, and cut where other metal lies between. The kit's M1.e check as
sign-off runs it pairs single edges, so it passes a facing line whose edge steps inside the run.
This measurement flags that case (tests/test_layout_rules.py, the notched facing line). The
layers come by name from the kit's KLayout layer properties (sg13g2.lyp).

## Release run

`signoff run signoff/lobrect.toml --release` ran once, in the working tree at 3a02fb6 (33 min
wall, 9,880 CPU s on 8 cores). Its last line:

    SIGNOFF OPEN lobrect (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals

It lists two items open, both in spec and both recorded as out of reach with three attempts each:
clamp (1.885 V at slow_cold against 1.5 V) and stress_clamp (2.125 V at slow_cold against 1.5 V).
The 14 other items of spec passed, among them model_agreement (0.869 points at typ, at -19 dBm) and
model_trim_code. lock and faults passed; the fault of bit 2 a unit pair short failed
model_trim_code as planted. The stretch rows printed dynamic_range, met at 9.13 to 9.18 dB, and
sensitivity_17, missed at 8.77 uA. logic, liberty, arcs and reference do not apply to a macro with
no logic and no Liberty, and no [[rebuilt]] view or [[goal]] bound is listed.

## Schematic and extraction

Each row's worst corner on the schematic and on the extraction. The schematic column comes from
`signoff run signoff/lobrect.toml` on a working copy of commit ff2f779 whose configuration had its
three [[cell]] layout entries removed, so every cell ran from its schematic, with the schematic's
trim codes (typ 10, slow_cold 9, fast_hot 11, from the earlier schematic sweep). That copy held the
third bank's schematic and MBP at its minimum width, and the schematic was not run again on the
kept rectifier and fifth bank. The second column is the extraction of that same design (`.ci/run`
in a clean clone of ab69f85, trim code 0 at every corner), the third the kept rectifier and fifth
bank with the coils of the exact match (`.ci/run` in a clean clone of 5f0d1db, codes 0, 0 and 1),
and the last the README's, with the bank of wider lower bits and the coils at 0.83 (`.ci/run` in a
clean clone of 29681f0, codes 7, 6 and 8).

| Row | Schematic, ff2f779 | Extraction, ab69f85 | Extraction, 5f0d1db | Extraction, 29681f0 (kept) |
|---|---|---|---|---|
| function | 1.114 V (fast_hot) | 1.120 V (fast_hot) | 1.145 V (fast_hot) | 1.126 V (fast_hot) |
| function_typ | 1.213 V | 1.202 V | 1.252 V | 1.226 V |
| sensitivity | 14.23 uA (fast_hot) | 14.34 uA (fast_hot) | 14.96 uA (fast_hot) | 14.87 uA (fast_hot) |
| sensitivity_mismatch | 15.78 uA (seed 3) | 15.30 uA (seed 8) | 16.00 uA (sample 1) | 15.90 uA (sample 1) |
| efficiency_peak | 45.7 % (fast_hot) | 45.5 % (fast_hot) | 47.2 % (fast_hot) | 48.4 % (fast_hot) |
| s11 | -14.14 dB (fast_hot) | -12.60 dB (slow_cold) | -18.70 dB (typ) | -17.24 dB (slow_cold) |
| clamp | 1.844 V (slow_cold) | 1.829 V (slow_cold) | 1.879 V (slow_cold) | 1.884 V (slow_cold) |
| ripple | 20.41 mV (fast_hot) | 20.33 mV (fast_hot) | 20.37 mV (fast_hot) | 20.30 mV (fast_hot) |
| leakage | 21.29 nA (typ) | 21.22 nA (typ) | 21.21 nA (typ) | 21.26 nA (typ) |
| trim | -6.70 mV (fast_hot) | +14.7 mV (fast_hot), code 0 | +2.28 mV (fast_hot) | +2.17 mV (slow_cold) |
| limiter_stability | 105.9 deg (slow_cold) | 106.8 deg (slow_cold) | 106.8 deg (slow_cold) | 106.8 deg (slow_cold) |
| startup | 0.968 us (slow_cold) | 0.807 us (slow_cold) | 0.754 us (slow_cold) | 0.815 us (slow_cold) |
| sensitivity_17 (stretch) | 9.43 uA | 9.25 uA | 9.72 uA | 8.86 uA |
| stress_function | 1.444 V (slow_cold) | 1.449 V (typ) | 1.463 V (slow_cold) | 1.435 V (slow_cold) |
| stress_clamp | 2.185 V (slow_cold) | 2.172 V (slow_cold) | 2.138 V (slow_cold) | 2.124 V (slow_cold) |

On the schematic the trim row missed at all three corners (-3.1, -0.1 and -6.7 mV), because its
codes came from a sweep of an earlier bank schematic; the schematic's table was not swept again,
since the committed table is the extraction's. The start-up is faster on the extraction because
codes 0 and 1 leave the bank's larger bits off from the first cycle, while the schematic's codes 9
to 11 wait for vout to turn their bits on.

## Run time

On the extractions the macro runs at about 250 CPU seconds per simulated microsecond (the
schematic at about 93, the first schematic cut at 38). Two clean-clone runs of `.ci/run` on the
drawn core before the cuts below (5f0d1db and 142f1cd) took 57 and 60 min of wall time and 18,003
and 18,468 CPU seconds on 8 cores, nearly all of it the macro's configuration. The whole
`.ci/run` is budgeted at 12,000 CPU seconds, about 9,000 of it for the benches that exist now
and the rest for the model's characterisation and its agreement sweep, so that it ends within CI's
time limit on a 2-core machine.

We cut lengths, saves and repeated settling, and no solver setting: the decks keep gear, reltol
1e-4 (1e-3 in the start-up deck alone, as before) and the 20 ps maximum step. At typ on the
extraction the function bench took 479 CPU s and read 1.2518 V; at reltol 1e-3 it took 485 CPU s
for the same figure, because the maximum step holds the step, and at a 40 ps step it took 398 CPU
s and read 1.2307 V, 21 mV low. Each length below is set from the figure's remaining error
(extrapolated from its last three windows), which must stay under a tenth of its row's margin,
and every run length and saved start is a count of cycles of f0 (pulse periods in the ripple
bench), so any bench runs at another frequency of the band. `signoff sim signoff/lobrect.toml
sensitivity --corner typ --at f0=868e6` now runs all ten of its runs (15.14 uA at -15 dBm), where
its fixed 0.6 us run had failed its cycle-counted windows.

| Bench | Before | Now | What made the cut possible |
|---|---|---|---|
| function | 2 us from 1.0 V, every vector saved | 900 cycles from each corner's level, 27 lv nets saved | output precharged near its level; the stress figures need only the nets on lv devices (6.8 MB a corner instead of 248 MB) |
| clamp | 2 us from 1.4 V, every vector saved | 900 cycles, 90-cycle windows, from each corner's clamp level | as function |
| sensitivity, efficiency | 0.6 us a run, 90-cycle windows | 270 cycles, 45-cycle windows | the held output leaves only the gates to settle |
| match | 2 us from 0.9 V | 540 cycles from the trimmed output (vtrim) | precharged at its own level |
| ripple | 3 us | 12 pulse periods from each corner's level | the pulses' ripple does not wait on the output |
| trim | 3 us a code from the chosen code's output | 1440 cycles a code, each from its own output in the trim table | per-code precharge (vtrim_below, vtrim_above) |
| startup | 5 us | until 1 us after the first crossing of 0.9 V, 5 us at most | the post script fails a cut run whose end slope would bring it back under 0.9 V by 5 us |

Before and after at typ on the extraction, one `signoff sim -j 1` each under `/usr/bin/time -v`
(user plus system). The old decks ran from an archive of 142f1cd and the new ones before the coils
moved, so both with the trim codes 0, 0 and 1:

| Bench | CPU s before | CPU s now | Figure before | Figure now |
|---|---|---|---|---|
| function | 381 | 173 | 1.2518 V, error 2.04 mV | 1.2507 V, error 2.33 mV |
| clamp | 396 | 204 | 1.6946 V, error 0.51 mV | 1.6955 V, error 2.36 mV |
| sensitivity (10 runs) | 1,344 | 578 | 16.064 uA | 16.067 uA |
| efficiency | 787 | 392 | 50.46 % | 50.47 % |
| match | 368 | 117 | -18.697 dB | -18.637 dB, error 0.075 dB |
| ripple | 555 | 218 | 18.358 mV | 18.706 mV, error 0.11 mV |
| trim (2 codes) | 1,139 | 914 at 2160 cycles | +3.249 mV | +3.229 mV |
| startup | 290 | 98 | 0.68207 us | 0.68207 us |

CPU seconds of every bench at each corner with the centred trim codes, from `make bench-times`
on commit 93b4bf8 (one `signoff sim -j 1` per bench and corner under `/usr/bin/time`, three at a
time beside other sweeps, table in build/sweeps/lobrect_times.md). `signoff sim` of one corner runs every variant of
the bench's rows there, so the sensitivity bench made ten runs at each corner, while `signoff run`
makes the seeds and the -17 dBm run at typ alone:

| Bench | typ | slow_cold | fast_hot | Runs in `signoff run` |
|---|---|---|---|---|
| function | 211 | 203 | 205 | 3 |
| sensitivity | 639 (10 runs) | 646 (10 runs) | 636 (10 runs) | 12: three corners, 8 seeds and -17 dBm at typ |
| efficiency | 402 | 421 | 455 | 3 (7 powers each) |
| match | 122 | 123 | 119 | 3 |
| clamp | 192 | 205 | 194 | 3 |
| ripple | 221 | 255 | 229 | 3 |
| leakage | 18 | 22 | 17 | 1 (typ) |
| startup | 102 | 111 | 100 | 3 |
| trim | 1,054 | 1,051 | 1,046 | 3 (3 codes each) |
| limiter_loop | 4 | 4 | 4 | 3 |
| rectifier_drive | 28 | 26 | 26 | none (no row of the macro) |
| rectifier_z | 32 | 34 | 33 | none (no row of the macro) |
| rectifier_leak | 3 | 2 | 3 | none (no row of the macro) |
| bank | 2 | 2 | 2 | none (no row of the macro) |
| limiter_dc | 3 | 8 | 3 | none (no row of the macro) |

What `signoff run signoff/lobrect.toml` runs of these comes to about 7,818 CPU s. The trim
bench is two fifths of it, three codes of 1440 cycles at each corner, and it sets the wall time,
since each of its runs takes about 17 minutes on one core.

The whole `.ci/run` in a clean clone of 29681f0, with an empty HOME and a copy of the shared
folder beside it, took 1,845 s of wall time (30 min 45 s) and 8,339 CPU seconds (8,304.9 user
and 33.8 system) on 8 cores under `/usr/bin/time -v`, and ended with exit 0. That is within the
9,000 CPU s set for today's benches, and leaves about 3,660 CPU s of the 12,000 for the model's
characterisation and agreement sweep. The macro's spec check ran for 1,837 s of the wall time. By
difference from the table above, the other three configurations, the tests, the layouts and the
sign-off's own steps take about 500 CPU s. On a 2-core machine the same CPU comes to about 70
minutes of wall time at best, within CI's 120. A second clean-clone `.ci/run`, of 4d404d4 (the same design, with
docs, a test's set-up and a pending row changed), ran alone on the machine: 1,433 s of wall time
(23 min 53 s) and 7,353 CPU seconds (7,324.3 user and 29.1 system), exit 0, every figure in its
values.csv equal to the first run's. The first run shared the machine with `make bench-times`
for most of its time.


With the model's benches the whole `.ci/run` in a clean clone of 61e0cd3 (empty HOME, a copy of
the shared folder beside it, `/usr/bin/time -v`) took 2,042 s of wall time (34 min 2 s) and 10,387
CPU seconds (10,347.4 user and 40.1 system) on 8 cores, and ended with exit 0: 208 tests passed,
lock PASS, the three block configurations SIGNOFF PASS and the macro SIGNOFF OPEN with clamp and
stress_clamp open and out of reach. That is within the 12,000 CPU s, and about 87 minutes on a
2-core machine at best. The macro's spec check took 1,592 s and the planted faults 439 s after it,
the model bench rerun at typ with bit 2 a unit pair short. Against 7,353 CPU s before the model,
the model bench at three corners, the agreement bench and the fault's rerun add about 3,000 CPU s.
The wall time is above the 30 minutes we aim at, because the spec check ends with the agreement
bench (characterisation, then eleven macro runs, one after another) and the faults run after it;
the macro's configuration, not the machine, sets it. Its last 7 minutes, the fault's rerun alone
on one core, overlapped the start of `make abs-max` with six simulations, on the cores the CI run
left idle. Every figure of its values.csv equals the release run's. A last clean-clone `.ci/run`,
of 9bc88ac (the same design, with the datasheet, its plots and generators, and the README
finished), ran alone: 2,073 s of wall time (34 min 33 s) and 10,300 CPU seconds (10,261.1 user and
38.8 system), exit 0, 210 tests passed, the same verdicts, and a values.csv equal to 61e0cd3's.

A clean-clone `.ci/run` of de3ea18 (the same design and decks, documents changed) ran alone on a
later machine of the same kind (8 cores): 3,163 s of wall time (52 min 43 s) and 16,391 CPU
seconds (16,326.4 user and 65.1 system), exit 0, 210 tests passed and the same verdicts. The rows
compared with the datasheet's run of 61e0cd3 (s11, clamp, stress_clamp, trim, model_agreement and
sensitivity_17) read the same to every printed digit; the other rows were not compared. The
macro's spec check took 2,543 s and the faults 597 s. This machine needs more CPU seconds for the
same simulation. `signoff sim signoff/lobrect.toml match --corner typ -j 1` alone took 167 CPU s,
against 122 in the bench-times table above (commit 93b4bf8, before the bank's outer dummy column).
The run is therefore above the 12,000 CPU s budget, and on a 2-core machine of this speed it would
take about 137 minutes, above CI's 120. Nothing was cut for it, and the budget stands missed on
this machine.

## Settling

From the clean-clone `.ci/run` of 29681f0, each figure's remaining error (extrapolated from its
last three windows) at its worst corner, against a tenth of its row's margin:

| Row | Remaining error | A tenth of the margin |
|---|---|---|
| function | 2.39 mV (slow_cold) | 12.6 mV |
| stress_function | 7.0 mV (fast_hot) | 6.5 mV at slow_cold, where the error is 2.5 mV; 18 mV at fast_hot |
| sensitivity | 0.0054 uA (slow_cold) | 0.49 uA |
| efficiency_peak (current at each power) | 0.009 uA (typ, -8 dBm) | |
| s11 | 0.030 dB (fast_hot) | 0.72 dB |
| ripple | 0.0053 mV (slow_cold) | 2.0 mV |
| trim | 0.106 mV (slow_cold, code 5) | 0.2 mV, each code settled |

At fast_hot the function output moves by 0.1 to 0.2 mV a window without shrinking, so its
extrapolated error has no bound. It peaks near 1.1 us and then falls slowly: a 2 us run on the
earlier codes read 0.7 mV below the 900-cycle figure, against 12.6 mV. The stress figure there
rises by 0.1 mV a window, which the extrapolation turns into 7 mV. The clamp moves by 0.6 to 1.5 mV
a window (errors of 2.5 to 4.9 mV), and misses its limit at every corner; at fast_hot its 1.502 V
lies within that error of the limit and is counted as unmet.

The function, sensitivity, efficiency, match, ripple, trim and limiter_loop testbenches report that
their operating point converged only through ngspice's transient fallback. We have not traced the
node. The likely cause is the bank's off-state ties, which reach hundreds of GOhm at slow_cold.

## Design failures

| Block | Symptom | Cause | Fix |
|---|---|---|---|
| rectifier | 1.2 % efficiency, 0.3 of 20.8 uW absorbed in the block bench | 8 fF of rectifier capacitance left untuned against a 60 kOhm source | the block benches tune it out with a bench-side shunt inductor |
| rectifier | clamp level drifting from 0.46 to 0.31 V over 6 us, efficiency from 73 to 62.6 %, never settled | with only DP and DN the gate nodes carry no DC load | DB1 and DB2 add a rectified load; the gates settle in about 0.2 us |
| rectifier | no linear gate bias met both the static \|Vgs\| limit at fast_hot and a 0.4 V clamp | a resistor moves the clamp by only about 0.1 V between no RF and -15 dBm | antiphase hv diode (DB) as the bias |
| rectifier | NMOS gate-to-drain 1.63 to 1.73 V at -15 dBm | 2 um coupling caps and a low clamp swung the gate to -0.47 V | 1.6 um caps and the DB load: 1.29 V |
| rectifier | static PMOS \|Vgs\| at fast_hot 0.18 to 0.20 V against 0.18 V | DB at L = 5 um too strong against DP | L = 10 um (0.177 V), 0.8 points of efficiency lost |
| rectifier | NMOS drive read 0.385 V | measured from vss while the leg swings below it | drive taken from the lower channel terminal: 0.63 V |
| rectifier | 18 nA out, legs swinging only 0 to 0.76 V | 25 fF coupling caps, untuned, against a 25 kOhm source per leg | bench-side tuning; coupling caps cut to 7.6 and 12.2 fF |
| rectifier | gate-to-drain 1.58 to 1.70 V at 0.56 V of drive | resistor bias keeps the gate's mean at the rail | synchronous bias (MB devices): 1.20 V at 0.78 V of drive |
| rectifier | Rp 65 to 70 kOhm at -17 dBm | clipped legs, because the bench source did not short the harmonics | bench tank of 27 fF in all: 55 kOhm |
| rectifier | Cp 9.7 fF once the well junctions were in | 0.47 fF/um of well edge, 4.4 fF on each PMOS gate | CP larger than CN, smaller switches, DF and MB at minimum |
| rectifier | every PSP model card broken by a parameter named ln | ln is ngspice's logarithm | parameter renamed |
| bank | a 10 MOhm lv PMOS tie needs L of 15 to 40 um | tens of fF of distributed channel on the middle node | minimum hv PMOS in weak inversion |
| bank | middle node sagging with an lv PMOS leaker (gate on the leg) | 0.1 pA of leaker against 1.7 pA of switch gate leakage | gate on the code pin, thick oxide |
| bank | on tie at L = 1 um leaking 42 pA | long off device leaks more than a minimum one here | minimum on tie (2.2 pA) |
| limiter | one diode drawing tens of uA at 1.0 V at every corner | the shunt gate sits near 0.5 V at 1.0 V | three diodes |
| limiter | slow_cold clamp still falling at the end of the 2 us bench | 1.5 MOhm gate node with the shunt and well capacitance | none yet; the figure is on the safe side and misses anyway |
| benches | efficiency of 44 % at -20 dBm with S11 of -1.6 dB | the held source's current was read with the wrong sign | current into vhold counted positive, pinned by a test on a real ngspice run |
| benches | start-up reported at 1.0 us with the output ending at 0.83 V | the first crossing of 0.9 V was taken, before an undershoot | the last upward crossing counts, and a run that ends below the level fails |
| limiter | a wide short shunt leaking 0.46 uA at fast_hot with Vgs = 0 | DIBL and the low threshold at 85 C | shunt at L = 2 um |
| limiter | two diodes drawing 75 nA or more at typ from 1.0 V | lv thresholds near 0.19 V at 1 nA per um | three diodes |
| limiter | a 15 uA measure past the end of the sweep kept a stale value | ngspice keeps a failed measure's old value | the bench checks the current at 1.8 V before it measures |
| limiter | limiter_dc on the extraction at slow_cold read 48.8 nA at 1.0 V instead of 1.35 nA | swept up from 0 V, the floating wells defeat gmin and source stepping and ngspice holds a false solution | both limiter sweeps run downwards and stop at 0.9 and 1.0 V |
| limiter | layout script rerun failed with a device drawn away from its placement point | a leftover .mag named generated subcells that were never saved | the script deletes its .mag files first |
| bank | 15 to 16 step of 0.7 to 1.3 LSB once bits 0 to 3 were widened for Q | the lower bits' heavier off load made bit 4's 15 pairs too few, and a 6.0 um bit-4 switch cost 0.6 fF more at code 0 without curing it | bit 4 on 14 pairs with a 4.5 um switch |
| benches | trim neighbours 0.19 mV from settled after 2160 cycles | each neighbour started from the chosen code's output, up to 14 mV away | the trim table gives each neighbour its own output as precharge; 1440 cycles a code |
| benches | two cold-start points recorded as not reaching 0.9 V | their post failed on a parameter that the older deck did not write, and the record took any post failure as a stall | only a run that ends below the level counts as not reached; anything else has no result and fails the record |
| benches | start-up at -15 dBm with the coils at -10 %, typ, stopped with 'timestep too small' at 0.119 us | at an off tie of the bank (xdut.xbank.x102), not traced | none yet; the startup row with the nominal coils runs at every corner |
| limiter | phase margin 10 degrees apart between schematic and extraction | one long rppd lumps its poly capacitance on the gate node | the schematic shows the 90 legs |
| benches | trim bench failing with '&picked: no such variable' once it checked its precharge | a vector made after the first analysis lives in that analysis's plot | the chosen code is copied before any analysis |
| benches | trim bench reporting the lower neighbour's output for the chosen code | reset evaluates .csparam again, so the chosen code vector took the last code run | the chosen code is copied into a vector of the bench's own before the first reset |
| rectifier layout fault | the planted quad-via fault no longer failed LVS (`signoff run signoff/lobrect_rectifier.toml`: no item of lvs went from pass to fail) | the left-out via2 at the rfp trunk had become redundant after later layout changes, and the leg stayed joined; the other path was not traced | the fault now leaves out the via1 on the lower-right finger's drain, and LVS finds one more device and two more nets |
| benches | efficiency bench giving no value ('&index: no such variable') once it checked its precharge | the run index was made after the precharge analysis, so it lived in that analysis's plot and was gone at the first reset | the index is made before any analysis; a three-run ngspice deck showed both orders |
| benches | limiter_loop at slow_cold needing ngspice's transient operating point (sign-off note) | its DC sweep began at 0 V, and a first operating point at 0 V or at 2.5 V defeats gmin and source stepping there | the sweep runs from 1.0 V, below every corner's clamp point, and converges at the three corners |
| benches | the start-up bench at fast_hot and -19 or -21 dBm stops with 'timestep too small' (extraction) | the step control at reltol 1e-4, not traced to one device | the start-up deck runs at reltol 1e-3, which moves the -15 dBm time by less than 0.1 ns |
| bank | a bank 2.1 fF lighter at code 0 took the lv stress at -15 dBm to 1.517 V at slow_cold | the better match swings the legs further, and MP1's gate rises about 0.12 V above vout while its drain dips below vss | MBP1 and MBP2 at 0.8 um hold the gate's peak closer to vout |
| bank | bit 1's off-tie branch Q read 35 at fast_hot against the rule's 40 (fourth bank) | its middle node is about as heavy as its unit, like bit 0's, but its ties had the 0.45 um gate | bit 1's off ties take bit 0's 0.9 um gate |
| model | every model run returned the source's open-circuit voltage as the leg swing, and 0.1 % efficiency | the bisection on the swing searched up to voc, but the tuned network steps the swing up several times | the search runs up to 6 V |
| model | Icarus rejected the model's operating-point block | its block was named solve, a SystemVerilog keyword | renamed |
| model | model's vertex of the trim outputs at code 7.11 against the transistors' 6.79 (typ) | the bank was taken as code 0 plus each bit alone, but the AC bench reads code 7 0.33 fF below that sum, since neighbouring middle nodes couple only while one floats | the bank is characterised at every code, stepping the code in one run |
| model | vertex still 0.3 code high after that | with a pure sinusoid on the legs the tables' capacitance at the trim point is 0.23 fF short of the whole macro's | fixed term from a 180-cycle run of the whole macro at the trim condition |
| model | the model bench stopped on a conductance of -1.9e-7 S | the first driven step at vout 0.5 V reads an unsettled, near-zero conductance | the sign is checked at each run's largest swing, where the load must take power |
| model | the first agreement run ended in 'bank table ends early' after its 25-minute transistor sweep | the model source changed under the running bench, which compiled it only at the end | none needed; runs are made from committed sources |
| model | `make trim-table` called a corner failed whose run was sound | the stale table fails the bench's row model_trim_code, and signoff sim then exits non-zero | the target fails only on a bench that gave no value |
| bank | with bit 4's switch at 0.3 um a pair, the 15 to 16 step grew past half an LSB with 16 pairs | a lighter middle node makes each pair's step larger (Cu^2 / (Cu + x)) | bit 4 drawn with 15 pairs |
| rectifier | DF3 and DF4 moved into the vout well gave 1.24 fF of the match's budget but took their bulk off the leg | the lv diodes' self body bias is part of the circuit | their own wells on the legs kept |
