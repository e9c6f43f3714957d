# stress_clamp, attempt 1: the kept rectifier

Row: stress_clamp, the largest |Vgs|, |Vgd| or |Vds| of any lv device at -10 dBm on 100 kOhm, at
most 1.5 V.

Circuit: the rectifier as kept (xschem/lobrect_rectifier.sch), with the output at the clamp level.

Result: 2.001 V at typ with the output at 1.676 V, and 2.19 V at slow_cold with the output at
1.84 V, both MP1 from gate to drain (`signoff sim signoff/lobrect.toml clamp --corner CORNER`,
schematic).

Why: each leg swings from about 0.2 V above vout to about 0.15 V below vss. MP1, MN1 and MBN1 each
span a leg and the opposite rail, so one of them always sees the output plus one such drop. The
figure follows the clamp, which is out of reach (design_notes.md, Limiter).
