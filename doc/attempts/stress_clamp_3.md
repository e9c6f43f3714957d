# stress_clamp, attempt 3: a shallower leg trough

Row: stress_clamp, at most 1.5 V at -10 dBm on 100 kOhm.

Circuit: a copy of the rectifier with MN1 and MN2 at 2.4 um, so that each leg falls less far below
vss while its NMOS conducts.

Result at typ: 1.986 V with the output at 1.682 V, MP1 from gate to drain (`signoff sim` of the
clamp bench on the copy, schematic).

Why: the trough moved by a few millivolts; the output at the clamp level sets the figure.
