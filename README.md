# lobrect

lobrect is a 900 MHz differential RF-to-DC harvester macro in IHP SG13G2. It turns the
differential output of an antenna balun into a 1.0 to 1.5 V supply for a battery-free
microcontroller tag, and is specified for 10 uA into 1.0 V from -15 dBm of available power.

The rectifier is a cross-coupled differential stage whose lv switch gates are AC coupled to the
opposite leg and DC restored by thick-oxide PMOS diodes from vout and vss. Four lv PMOS diodes with
self body bias (bulk on the drain, each in its own n-well) add forward current at low power. A
five-bit switched cap_cmim bank forms the on-chip shunt capacitor of the L match with two off-chip
series coils, a shunt limiter holds the top of the output range, and 10 pF of cap_cmim store the
output.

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
| code0 to code4 | digital input | vout or vss | match trim code, binary, code4 is the MSB |

The code pins must be driven statically by the fuses, each tied to vout (a 1) or vss (a 0) through
at most 100 kOhm, following vout from 0 V without clock, reset or firmware. A code loaded by the MCU
after its own reset leaves the bank off while vout rises, and the output then stalls below the
MCU's supply range. The start-up testbench drives the pins through 100 kOhm.

## Results

All figures are from the schematic (transistors with well junctions and estimated wire loads; no
layout is drawn yet), from the run named in the last column. A row marked "no" is on the pending
list, signoff/pending, with its reason.

RESULTS_TABLE

## Use

The project needs `signoff`, the sign-off tool installed on the design machines, together with
ngspice, xschem and the IHP SG13G2 PDK under `PDK_ROOT`. Only a `signoff run` whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list.

Run the macro at the typical corner (netlists the schematics, then the function testbench):

    make typ

Pass the tests (installs the Python packages it needs, netlists, and runs the measurement tests):

    make test

Other targets: `make signoff` runs every check, `make coils` and `make trim-table` regenerate
benches/coils.inc and benches/trim_table.inc, and `make limiter-sweep`, `make bank-sweep` and
`make leakage-fast-hot` make the recorded sweeps of doc/design_notes.md.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | the four leaf cells |
| spice | the top level, wiring the cells with estimated wire loads |
| benches | ngspice testbenches and their shared parts |
| tools | measurement code called after each testbench, and the generators of bench parts |
| tests | tests of the measurement code, with their cases |
| signoff | sign-off configuration, the locked limits and the pending list |
| doc | design review and design notes |
