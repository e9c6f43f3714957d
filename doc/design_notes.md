# lobrect design notes

We keep here every design failure met on the way, with its cause and fix, and the sweeps that are
recorded rather than run in CI. Figures are from the schematic, with well junctions and estimated
wire loads, and each names the command that made it.

## Rectifier

The switches (MN1, MN2 at 1.5/0.13 um, MP1, MP2 at 3/0.13 um) have their gates coupled to the
opposite leg by 1.6 um cap_cmim squares (about 4 fF). The hv diodes DP and DN restore each gate's DC
level from vout or vss. A pair of long hv diodes, DB1 (gp1 to gn2) and DB2 (gp2 to gn1), forms the
high-impedance bias: with no RF it leaves the gates at their rails, and with RF the voltage across it
swings in antiphase, so it carries a rectified load that sets the clamp about 0.4 V from the rail.

Block figures at pav_uw = 20.8 (what reaches the rectifier at -15 dBm) into a held 1.0 V, from
`signoff sim signoff/lobrect.toml rectifier_drive --corner CORNER`:

| Corner | Efficiency | Output current | Peak drive PMOS / NMOS | Worst lv terminal voltage |
|---|---|---|---|---|
| typ | 65.8 % | 13.69 uA | 0.60 / 0.63 V | 1.29 V |
| slow_cold | 63.6 % | 13.24 uA | 0.69 / 0.71 V | 1.31 V |
| fast_hot | 66.5 % | 13.83 uA | 0.50 / 0.55 V | 1.27 V |

At -17 dBm on 100 kOhm (`rectifier_z`, typ) the input is Rp = 84.4 kOhm and Cp = 7.98 fF
differential, with the output at 0.924 V. The plan's window for Rp was 40 to 60 kOhm. A full-wave
rectifier driven by a sinusoidal current into a resistive load has Rp near 8 eta RL / pi^2, which is
57 kOhm for 100 kOhm at 70 % even with ideal switches, and larger switches only moved Rp from 82 to
74 kOhm at a cost in Cp. We keep 84 kOhm and let the coils follow it (`make coils`), which raises
the load Q of the match from about 8 to 11.6 and the coils' share of the loss with it.

The floating wells use the kit's n-well to substrate junction of the isolation diode model
(`ddnwpsub`): 70.1 aF/um2 and 471 aF/um at zero bias. The wells of DF3 and DF4 (1.93 um2,
6.04 um) give 3.0 fF on each leg, and those of DP1 and DP2 (5.98 um2, 9.82 um) 5.1 fF on each
PMOS gate. The kit's pnpMPA model gives about 1.6 times more for the same well, so Cp may be up to
2 fF higher on silicon.

No-RF current from a held 1.0 V, rectifier alone, typ (`rectifier_leak`): 23.4 nA from gates at
mid-supply (still falling over the last windows: 27.0, 25.0, 23.4 nA) and 1.6 nA from gates at their
rails. At fast_hot it is 287 nA. The static gate |Vgs| at fast_hot is 0.177 V for both switch types,
only 3 mV inside the 0.18 V limit on the PMOS side.

## Cap bank

Five bits of minimum cap_cmim units (1.14 um square) in pairs through sg13_lv_nmos switches of 0.7 um
per unit pair, plus a fixed pair of one unit from each leg to vss. On-state ties are minimum lv NMOS
to vss. Off-state ties are minimum hv PMOS from each leg to its middle node with the gate on the code
pin, so an off middle node follows the leg's DC level (VOUT/2) through a device in weak inversion
(1.4 GOhm at typ, 14 MOhm at fast_hot and 1.5 V, hundreds of GOhm at slow_cold).

Bank C and Q, code pins at 0.8 V, from `make bank-sweep` (`signoff sim signoff/lobrect.toml bank`):

| Code | C typ (fF) | Q typ | C slow_cold (fF) | Q slow_cold |
|---|---|---|---|---|
| 0 | 8.36 | 1947 | 9.18 | 2062 |
| 4 | 11.55 | 203 | 12.65 | 151 |
| 8 | 15.13 | 136 | 16.54 | 101 |
| 9 | 15.85 | 128 | 17.34 | 93 |
| 12 | 18.31 | 112 | 20.01 | 83 |
| 16 | 22.31 | 101 | 24.34 | 74 |
| 24 | 29.07 | 89 | 31.70 | 65 |
| 31 | 34.53 | 83 | 37.65 | 60 |

The range is 26.2 fF at typ and 28.5 fF at slow_cold. The largest DC voltage across an off switch at
code 0 with vout at 1.5 V is 0.73 V. At 0.6 V on the code pins (cold start) the capacitance is
still all there, but Q at code 9 falls to 44 at typ and 19 at slow_cold (a run outside signoff).

The bank at code 0 is 7.3 fF differential without the fixed pair, against a budget of 5 fF. The
switch's off-state load and its on-resistance trade against each other: per unit width at slow_cold
the sweep gave code-0 capacitance and Q at code 8 of 5.6 fF and 52, 6.4 fF and 66, 7.2 fF and 94
(chosen), 7.8 fF and 99. Most of the excess acts as fixed capacitance, so the fixed pair was cut to
one unit.

## Design failures

| Block | Symptom | Cause | Fix |
|---|---|---|---|
| rectifier | 1.2 % efficiency, 0.3 of 20.8 uW absorbed in the block bench | 8 fF of rectifier capacitance left untuned against a 60 kOhm source | the block benches tune it out with a bench-side shunt inductor |
| rectifier | clamp level drifting from 0.46 to 0.31 V over 6 us, efficiency from 73 to 62.6 %, never settled | with only DP and DN the gate nodes carry no DC load | DB1 and DB2 add a rectified load; the gates settle in about 0.2 us |
| rectifier | no linear gate bias met both the static \|Vgs\| limit at fast_hot and a 0.4 V clamp | a resistor moves the clamp by only about 0.1 V between no RF and -15 dBm | antiphase hv diode (DB) as the bias |
| rectifier | NMOS gate-to-drain 1.63 to 1.73 V at -15 dBm | 2 um coupling caps and a low clamp swung the gate to -0.47 V | 1.6 um caps and the DB load: 1.29 V |
| rectifier | static PMOS \|Vgs\| at fast_hot 0.18 to 0.20 V against 0.18 V | DB at L = 5 um too strong against DP | L = 10 um (0.177 V), 0.8 points of efficiency lost |
| rectifier | NMOS drive read 0.385 V | measured from vss while the leg swings below it | drive taken from the lower channel terminal: 0.63 V |
| bank | a 10 MOhm lv PMOS tie needs L of 15 to 40 um | tens of fF of distributed channel on the middle node | minimum hv PMOS in weak inversion |
| bank | middle node sagging with an lv PMOS leaker (gate on the leg) | 0.1 pA of leaker against 1.7 pA of switch gate leakage | gate on the code pin, thick oxide |
| bank | on tie at L = 1 um leaking 42 pA | long off device leaks more than a minimum one here | minimum on tie (2.2 pA) |
| benches | efficiency of 44 % at -20 dBm with S11 of -1.6 dB | the held source's current was read with the wrong sign | current into vhold counted positive, pinned by a test on a real ngspice run |
| benches | start-up reported at 1.0 us with the output ending at 0.83 V | the first crossing of 0.9 V was taken, before an undershoot | the last upward crossing counts, and a run that ends below the level fails |
