# stress_clamp, attempt 2: the PMOS gates' peak held closer to vout

Row: stress_clamp, at most 1.5 V at -10 dBm on 100 kOhm.

Circuit: a copy of the rectifier with MBP1 and MBP2 at 0.6 um, so that the PMOS gates' peak stays
closer to vout.

Result at typ: 1.916 V with the output at 1.686 V, now set by MN1 from drain to source, the leg's
peak 0.21 V above the output (`signoff sim` of the clamp bench on the copy, schematic).

Why: the gate-to-drain figure fell, and the leg's own swing above vout took its place.
