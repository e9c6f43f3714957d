# clamp, attempt 3: two self-biased diodes and a 7200 um resistor (kept)

Row: clamp, the output on 100 kOhm at -10 dBm, at most 1.5 V at every corner.

Circuit: attempt 6 of the limiter's record in design_notes.md, the limiter that the macro keeps.
Three sg13_lv_pmos diodes of 1/16 um feed a 3.7 MOhm rppd resistor (0.5 x 7200 um, drawn as 90
straight legs of 80 um), whose top drives a 6/2 um sg13_lv_nmos shunt. The top diode's bulk is on
vout, and the two lower ones use self body bias (bulk on the drain, each in its own well), which
steepens the knee.

| Corner | Limiter alone at a held 1.0 V | Clamp, schematic | Clamp, extraction | Loop phase margin |
|---|---|---|---|---|
| typ | 18.3 nA | 1.676 V | 1.695 V | 105 deg |
| slow_cold | 1.35 nA | 1.838 V | 1.879 V | 94 deg |
| fast_hot | 880 nA | 1.478 V | 1.485 V | 119 deg |

Commands: on the schematic, `signoff sim signoff/lobrect.toml clamp --corner CORNER`,
`limiter_dc` and `limiter_loop` on commit a0b030e. At slow_cold the 2 us bench was still falling
(6 to 10 mV left), and an 8 us run of the same deck settled at 1.838 V to within 0.4 mV. On the
extraction of the drawn rectifier, bank and limiter, `signoff run signoff/lobrect.toml` in the
clean-clone `.ci/run` of 5f0d1db.

Why it was not enough: this is the best of the six attempts and still 0.19 V over the limit at
typ and 0.38 V over it at slow_cold. fast_hot meets the row and draws 880 nA at 1.0 V. The stack's
spread from fast_hot to slow_cold, about 0.3 V an element, is wider than the 0.5 V window from
1.0 V to 1.5 V, so no sizing of this topology holds the clamp at slow_cold and the 20 nA idle
budget at typ together.
