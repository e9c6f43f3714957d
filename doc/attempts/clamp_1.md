# clamp, attempt 1: three long diodes into a short resistor

Row: clamp, the output on 100 kOhm at -10 dBm, at most 1.5 V at every corner.

Circuit: the limiter as first drawn in the schematic (attempt 3 of the limiter's record in
design_notes.md). Three sg13_lv_pmos diodes of 3/16 um, each with its bulk on its own source, feed a
1.25 MOhm rppd resistor (0.5 x 2400 um), whose top drives an 8/2 um sg13_lv_nmos shunt.

| Corner | Limiter alone at a held 1.0 V | Clamp | Loop phase margin |
|---|---|---|---|
| typ | 18.7 nA | 1.785 V | 92 deg |
| slow_cold | | 1.937 V | 81 deg |
| fast_hot | 533 nA | 1.563 V | 107 deg |

Commands: the limiter currents from `signoff sim signoff/lobrect.toml limiter_dc --corner CORNER`
and the phase margins from `limiter_loop`, on commit ae66251 (schematic). The clamp from ngspice
on a copy of the deck that `signoff sim signoff/lobrect.toml clamp --corner CORNER` wrote, with this
limiter in place of the one then in the macro (schematic).

Why it was not enough: each element of the stack moves about 0.3 V between fast_hot and slow_cold
at a fixed subthreshold current, so the knee that keeps the idle current at typ near 20 nA puts
the clamp 0.29 V above its limit at typ and 0.44 V above it at slow_cold. The rectifier pushes 30
to 32 uA into 1.5 V at -10 dBm, and this stack takes far less than the 15 to 17 uA excess there.
