# clamp, attempt 2: narrower diodes and a longer resistor

Row: clamp, the output on 100 kOhm at -10 dBm, at most 1.5 V at every corner.

Circuit: attempt 4 of the limiter's record in design_notes.md. Three sg13_lv_pmos diodes of
1/6 um feed a 2.5 MOhm rppd resistor (0.5 x 4800 um), whose top drives a 6/2 um sg13_lv_nmos shunt.
Narrower diodes carry more of their current in weak inversion, and the longer resistor turns the
shunt on at a lower stack current.

| Corner | Limiter alone at a held 1.0 V | Clamp | Loop phase margin |
|---|---|---|---|
| typ | 16.8 nA | 1.703 V | 92 deg |
| slow_cold | | 1.874 V | 81 deg |
| fast_hot | 838 nA | 1.475 V | 107 deg |

Commands: the limiter currents from `signoff sim signoff/lobrect.toml limiter_dc --corner CORNER`
and the phase margins from `limiter_loop`, on a working copy with this sizing in
xschem/lobrect_limiter.sch (schematic); this sizing was not committed. The clamp from ngspice on a
copy of the deck that `signoff sim signoff/lobrect.toml clamp --corner CORNER` wrote, with this
limiter in place (schematic).

Why it was not enough: the clamp came down by 80 mV at typ and 63 mV at slow_cold, but fast_hot's
idle current rose to 838 nA, close to the 1 uA that the rectifier's margin at fast_hot can carry.
Lowering the knee further spends the window at the 1.0 V end: over about 1,100 sizings predicted
from the limiter's DC curve crossed with the rectifier's output line, those that bring slow_cold to
1.5 V draw 0.36 to 0.84 uA at typ from 1.0 V, 18 to 40 times the 20 nA budget.
