# lobrect

lobrect is a 900 MHz differential RF-to-DC harvester macro in IHP SG13G2. It turns the
differential output of an antenna balun into a 1.0 to 1.5 V supply for a battery-free
microcontroller tag, and is specified for 10 uA into 1.0 V from -15 dBm of available power. The
integrator's document is the datasheet, [doc/datasheet.md](doc/datasheet.md).

The rectifier is a cross-coupled differential stage whose lv switch gates are AC coupled to the
opposite leg and DC restored by thick-oxide PMOS diodes from vout and vss. Four lv PMOS diodes with
self body bias (bulk on the drain, each in its own n-well) add forward current at low power. A
five-bit switched cap_cmim bank forms the on-chip shunt capacitor of the L match with two off-chip
series coils, a shunt limiter holds the top of the output range, and 10 pF of cap_cmim store the
output.
The rectifier, the bank and the limiter are drawn in Magic and every row below is simulated on their
extractions; the storage capacitor and the top level stay schematic. A real-number SystemVerilog
model of the whole macro (model/lobrect.sv) takes its tables from those extractions at each corner,
and the production trim runs on it.

```
        off chip (testbench)                              |  lobrect
                                                          |
 50 Ohm --- balun 1:4 turns --+-- Ls, Q 40 --- rfp -------+------------+-------------+
 source     0.5 dB loss,      |                           |  capbank   |  rectifier  +-- vout --+-- limiter
            secondary floats  +-- Ls, Q 40 --- rfn -------+  5 bits    |             |          +-- storage 10 pF
                                                          +------------+-------------+          +-- load
 code[4:0] from the MCU's fuses, at the vout level  ---------> capbank
                                                              vss: substrate, common to all
```

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| rfp, rfn | analog input | about VOUT/2 DC | differential RF from the series coils |
| vout | supply output | 1.0 to 1.5 V | rectified output, storage capacitor on chip |
| vss | ground | 0 V | substrate |
| code0 to code4 | digital input | vout or vss in the field, 0.8 V or 0 V during trim | match trim code, binary, code4 is the MSB |

The leaf cells have ports of their own for the floating wells that the top level hangs beside them
(gp1 and gp2 of the rectifier, stack2 and gate of the limiter); they are not pins of the macro.

In the field the code pins must be driven statically by the fuses, each tied to vout (a 1) or vss
(a 0) through at most 100 kOhm, following vout from 0 V without clock, reset or firmware. A code
loaded by the MCU after its own reset leaves the bank off while vout rises, and the output then
stalls below the MCU's supply range. The start-up testbench drives the pins through 100 kOhm.

During trim the tester drives the code pins itself, a 1 at 0.8 V and a 0 at 0 V, through at most
10 kOhm, whatever the output does. A code that follows vout at -17 dBm would leave the bank without
gate drive while the output is still low. The match and trim testbenches drive the pins this way.

## Results

The figures below come from the `signoff run signoff/lobrect.toml` that `.ci/run` made in a clean
clone of commit 61e0cd3, with an empty HOME and a copy of the shared folder beside it (run "CI
61e0cd3" below); it ends SIGNOFF OPEN, with both failures on the pending list and out of reach.
"Extraction" means the rectifier, the bank and the limiter as drawn and extracted, their floating
wells beside them, and the storage capacitor and the top level's wire loads from the schematic. The
sign-off table labels these rows "on the schematic" because the storage capacitor has no layout;
each run's cells.spice holds the three extracted cells. "Model" means the real-number model on
tables that the same run characterised from those extractions. "Typical" is the typ corner; "worst"
is the worst of typ, slow_cold and fast_hot (the mismatch row: worst of eight fixed seeds at typ).
Each corner runs the code that the production trim on the model chose for it (benches/trim_table.inc):
7 at typ, 6 at slow_cold and 8 at fast_hot. A row marked "no" is on the pending list,
signoff/pending, with its reason. The datasheet, [doc/datasheet.md](doc/datasheet.md), is made from
the same run.

| Row | Limit | Typical | Worst (corner) | Met | Source | Run |
|---|---|---|---|---|---|---|
| function_typ: output on 100 kOhm at -15 dBm | at least 1.0 V | 1.224 V | | yes | extraction | CI 61e0cd3 |
| function: the same at every corner | at least 1.0 V | 1.224 V | 1.125 V (fast_hot) | yes | extraction | CI 61e0cd3 |
| sensitivity: current into a held 1.0 V at -15 dBm | at least 10 uA | 15.96 uA | 14.86 uA (fast_hot) | yes | extraction | CI 61e0cd3 |
| sensitivity_mismatch: the same, 8 seeds | at least 10 uA | | 15.87 uA (sample 1) | yes | extraction | CI 61e0cd3 |
| efficiency_peak: at a held 1.0 V, -20 to -8 dBm | at least 35 % | 51.3 % (at -14 dBm) | 48.4 % (fast_hot, at -14 dBm) | yes | extraction | CI 61e0cd3 |
| s11: at -17 dBm on 100 kOhm, tester's pins | at most -10 dB | -16.53 dB | -16.46 dB (slow_cold) | yes | extraction | CI 61e0cd3 |
| clamp: output on 100 kOhm at -10 dBm | at most 1.5 V | 1.712 V | 1.885 V (slow_cold) | no | extraction | CI 61e0cd3 |
| ripple: -15 dBm, 100 kOhm and 20 uA pulses | at most 40 mV | 18.34 mV | 20.30 mV (fast_hot) | yes | extraction | CI 61e0cd3 |
| leakage: held 1.0 V, no RF, typ only | at most 100 nA | 21.26 nA | | yes | extraction | CI 61e0cd3 |
| trim: chosen code over its better neighbour | at least 0 mV | +4.27 mV | +2.57 mV (fast_hot) | yes | extraction | CI 61e0cd3 |
| model_agreement: efficiency, -20 to -10 dBm, held 1.0 V, typ | at most 3 pts | 0.87 pts (at -19 dBm) | | yes | model against extraction | CI 61e0cd3 |
| limiter_stability: phase margin | at least 45 deg | 115.3 deg | 106.8 deg (slow_cold) | yes | extraction, limiter alone | CI 61e0cd3 |
| startup: 0 V to 0.9 V at -15 dBm, fuse-fed pins | at most 5 us | 0.708 us | 0.813 us (slow_cold) | yes | extraction | CI 61e0cd3 |
| dynamic_range (stretch): efficiency above 80 % of its peak | at least 8 dB | 9.18 dB | 9.13 dB (fast_hot) | yes | model | CI 61e0cd3 |
| sensitivity_17 (stretch): held 1.0 V at -17 dBm | at least 10 uA | 8.77 uA | | no | extraction | CI 61e0cd3 |
| model_trim_code (ours): model's code against the table, typ | at most 0 codes | 0 | | yes | model | CI 61e0cd3 |
| stress_function (ours): worst lv terminal voltage at -15 dBm | at most 1.5 V | 1.419 V | 1.433 V (slow_cold) | yes | extraction | CI 61e0cd3 |
| stress_clamp (ours): the same at -10 dBm | at most 1.5 V | 1.969 V | 2.125 V (slow_cold) | no | extraction | CI 61e0cd3 |

The two stress rows hold the thin-oxide devices to 1.5 V between any two terminals, below the kit's
1.65 V rating. At -15 dBm the worst is MP1 from gate to drain. At -10 dBm the output sits at the
clamp level while the legs swing beyond the rails, so the row is out of reach with the clamp
(doc/attempts/); the bank's own worst there is 2.036 V at slow_cold, an off bit's on tie whose
middle node rides to the leg's peak. The clamp misses because the limiter's diode stack cannot
hold the clamp and the 1.0 V leakage over the corners at once; its locked row carries out_of_reach
with three records in doc/attempts/ (six attempts in doc/design_notes.md).

The series coils are 0.4601 uH per leg, 0.82 of the exact L match (benches/coils.inc, `make
coils`), so that the tester's best code lies inside the bank. The production trim on the model
(`make trim-table`) keeps codes 7, 6 and 8 with the nominal coils, 11, 10 and 13 with both coils
at -10 % and 3, 3 and 4 at +10 %, with no miss, and the trim row shows each nominal code beating
both neighbours on transistors. The model gives a budget of 9.0 fF of added capacitance on each
RF pin with the trim met (`make pad-budget`), but on the extraction a slow die with 9 fF on each
pin keeps code 0 and fails the trim, so the pins must take less than 9.0 fF each. The macro is
therefore bonded without the kit's ESD pad, and the datasheet states the rule.

doc/design_notes.md (schematic and extraction) gives each row's figure from the schematic beside
the one above.

## Layout

| Cell | Area | Extracted wiring | Matching |
|---|---|---|---|
| lobrect_rectifier | 143.0 um2 | 23.2 fF | MN1/MN2 and MP1/MP2 as cross-quads with end dummies, halves mirrored about the centre |
| lobrect_capbank | 1570.9 um2 | 72.7 fF | rfp and rfn halves mirrored, one island of units per bit, dummy units at both column ends and along the outer side |
| lobrect_limiter | 8229.6 um2 | 839.1 fF | the rppd as 90 straight legs of 80 um; 792 fF of the wiring sits on the legs' floating body nets |

Area and wiring come from `signoff run` on each cell's own configuration (signoff/lobrect_rectifier.toml,
signoff/lobrect_capbank.toml, signoff/lobrect_limiter.toml), each of which ends SIGNOFF PASS: zero
DRC errors, an LVS match and its own row on the extraction (rectifier efficiency, bank Q at the
trimmed code, limiter phase margin). Plots of the three layouts are doc/lobrect_rectifier.png,
doc/lobrect_capbank.png and doc/lobrect_limiter.png (`make layout-png`).

## Use

The project needs `signoff`, the sign-off tool installed on the design machines, together with
ngspice, xschem, Magic, Icarus Verilog and the IHP SG13G2 PDK under `PDK_ROOT`. Only a `signoff
run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the
pending list, signoff/pending.

Run the macro at the typical corner (netlists the schematics, draws the layouts, then runs the
function testbench on the extractions):

    make typ

Pass the tests (installs the Python packages it needs, netlists, and runs the tests of the
measurement code, the model's equations and the generators):

    make test

`make signoff` runs every check of the macro. The macro has no logic on chip: the code reaches the
bank on pins from the MCU's fuses, and the only SystemVerilog is the model and its testbenches. So
the logic checks of the sign-off (a reset test in Icarus, the OpenROAD flow with its slack, and a
planted logic fault) do not apply to it.

Generated parts and recorded sweeps, each writing its record to build/sweeps:

| Target | What it does |
|---|---|
| `make coils` | series coils from the rectifier_z bench, benches/coils.inc |
| `make trim-table` | model bench at the three corners, the production trim on it, benches/trim_table.inc |
| `make pad-budget` | largest pad capacitance on the RF pins with trim met, on the model, and S11 at that point on transistors |
| `make bank-swing` | the bank's C and Q per code under the trim swing beside the AC bench |
| `make crossings` | sensitivity, match and start-up at the four process and passive crossings |
| `make abs-max` | the clamp bench against input power, for the absolute maximum rating |
| `make trim-coils`, `make cold-start` | the transistors' trim search with the coils at -10, 0 and +10 %, start-up at -17 dBm |
| `make layout-rules` | LU.b and the wide-line spaces measured on the drawn cells by our own script |
| `make bench-times` | the CPU time of every bench at each corner |
| `make limiter-sweep`, `make bank-sweep`, `make leakage-fast-hot` | block sweeps |
| `make datasheet RUN=folder` | the plots and doc/datasheet.md from a sign-off run's folder |
| `make layout-png` | the layout plots |

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | the four leaf cells and the macro's symbol |
| layout | the Magic scripts of the three drawn cells, and the EXTBlock pass for the limiter's GDS |
| spice | the top level, wiring the cells with estimated wire loads, and the floating-well junctions |
| benches | ngspice testbenches and their shared parts |
| tools | measurement code called after each testbench, the model's characterisation bench, and the generators of bench parts, plots and the datasheet |
| tests | tests of the measurement code, with their cases, and the planted faults |
| signoff | sign-off configuration, the locked limits and the pending list |
| sweeps | the configuration of the crossing corners, outside signoff/ so that CI does not run it |
| model | the real-number model of the macro and its two Icarus testbenches (model figures, production trim) |
| doc | datasheet, design review, design notes, the records of out-of-reach attempts (doc/attempts) and the plots |
