Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and worked from the
specification and the plan alone, by hand calculation. A second reading of the plan added two
cases (R11, R12). Each finding below gives the case that fails, its severity, the fix, and the test
or run that covers it. "Recorded" means a run whose figures are in design_notes.md.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Every element of the limiter stack moves 0.17 to 0.25 V from fast_hot to slow_cold. Two
       diodes and the shunt need about 0.7 V of window, but 1.0 V (no conduction at fast_hot) to
       1.45 V (clamp at slow_cold) leaves 0.45 V.
     - blocks clamp or sensitivity
     - Shortest stack that gives the knee, sized first from DC sweeps at the five crossings.
       A row that no sizing holds is kept printed as unmet after three recorded attempts.
     - ``make limiter-sweep`` (recorded); rows clamp, sensitivity, leakage
   * - R2
     - Gates biased at the legs' DC level (VOUT/2) turn every switch half on with no RF: 1 to
       5 uA against the 100 nA leakage row.
     - blocks leakage
     - Gates held toward off (PMOS near vout, NMOS near vss); the hv diodes act as DC restorers
       with RF. The function bench prints the peak gate drive.
     - leakage row at typ; ``make leakage-fast-hot`` (recorded); function bench (gate_drive_v)
   * - R3
     - The bank's loss is Qnet (Con/Ctot) / Qbank, two to three times the first budget, and
       trim runs with only about 0.8 V on the code pins.
     - degrades sensitivity
     - Bank loss budgeted at 5 % at the nominal code, so Qbank of 80 or more at slow_cold with
       0.8 V on the code pins, stated at every code.
     - bank bench at typ and slow_cold (``make bank-sweep``, recorded)
   * - R4
     - A minimum device as the off-bit tie (about 15 kOhm) shorts the off bits and wastes about
       60 % of the power at code 11.
     - blocks sensitivity, efficiency, S11
     - Off ties of 1 MOhm (MSB) to 10 MOhm (LSB) or more; on ties may be stiff.
     - bank bench, Q at every code (recorded)
   * - R5
     - At -15 dBm a PMOS gate restored to vout - V_D peaks near 1.6 V while its own leg is near
       -0.15 V, about 1.75 V from gate to drain. An off bank switch with its middle node at vout
       sees 1.55 V.
     - degrades reliability
     - k, V_D and the clamp chosen together; off middle nodes near VOUT/2; function and clamp
       print the worst terminal voltage over every lv device.
     - rows stress_function and stress_clamp (every corner)
   * - R6
     - A settling test on the last two windows lets a slow node (tau of 20 windows) leave twice
       the margin unseen; the no-RF gate nodes settle over about 160 us.
     - wrong figures either way
     - Each transient bench prints its figure over the last three windows and the error left,
       d2^2/(d1 - d2); the leakage bench runs from two starts and keeps the larger.
     - every transient bench (``*_w1`` to ``*_w3`` and ``*_err_*``)
   * - R7
     - One code of detuning moves the trimmed output by about 11 mV, so a 0.2 fF model error
       picks the wrong code when the optimum lies near half a code.
     - blocks trim
     - Fixed capacitance characterised at the trim condition; trim checked on transistors,
       precharged and settled, with the parabola vertex printed; a model miss is listed.
     - trim row (vertex_code); model not built yet
   * - R8
     - With the code pins fed from vout every bank bit is off below the NMOS threshold, so only
       a third of the power arrives and the output stalls near 0.6 to 0.7 V.
     - blocks start-up
     - Start-up bench from every node at 0 V with the source ramped and the code pins fed from
       vout; a fixed cmim pair carries part of the nominal capacitance.
     - startup row (every corner)
   * - R9
     - The four floating n-wells (DF3, DF4 on the legs, DP1, DP2 on the PMOS gates) add about
       4 fF differential that PSP and Magic's IHP extraction both leave out.
     - degrades trim range and match
     - Each floating well's junction is a cparasitic in the rectifier schematic, counted in Cp.
       After layout the sign-off netlist must add it.
     - rectifier_z bench (cp_ff); layout not drawn yet
   * - R10
     - The first simulation budget left out characterisation and mismatch.
     - CI time
     - CPU seconds per simulated microsecond measured and recorded; sweeps that do not fit CI
       are make targets.
     - design_notes.md (run time)
   * - R11
     - The plan's gate-to-drain estimate for a PMOS switch, (1+k)a + VOUT/2 - V_D, misses k a.
       The gate peaks at vout - V_D + 2ka while its own leg is at VOUT/2 - a, so the stress is
       VOUT/2 + (1+2k)a - V_D: 1.69 V instead of 1.17 V for a = 0.65 V, k = 0.8, V_D = 0.5 V.
       The benches only printed it.
     - degrades reliability
     - k chosen from the corrected formula (k near 0.3 on the PMOS gates). The worst terminal
       voltage over every lv device is a row of the project's configuration at -15 dBm and at
       -10 dBm, limited to 1.5 V.
     - rows stress_function and stress_clamp
   * - R12
     - An MCU that loads the trim code from its fuses after its own reset holds the code pins
       low, so the bank stays off, the output stalls below 1.0 V, and the MCU never leaves
       reset. A start-up bench that feeds the pins from vout hides it.
     - blocks start-up in the system
     - The port table and datasheet require the code pins to be driven statically by the fuses,
       following vout from 0 V with no clock, reset or firmware, through at most 100 kOhm. The
       start-up bench drives them through 100 kOhm.
     - startup row; start-up with the pins held low run once (recorded)

The first cut on transistors was read again as at a design review, with short runs on a copy where
a figure is given. R13 to R17 are fixed in the layout work; R18 to R20 in the model's
characterisation and the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - At slow_cold the operating point fails and ngspice's transient fallback drops the .ic
       lines, so function and match start from vout = 0 V instead of 1.0 V and 0.9 V. The
       bank's off middle nodes sit near 0.2 V there, held only by hv ties in deep weak
       inversion (about 1 TOhm) against the switches' gate leakage.
     - wrong figures at slow_cold
     - Off ties that keep a DC path on every middle node at every corner (see the cap bank
       section of design_notes.md). Every precharged bench writes its first point and its post
       script fails when any precharged node is more than 1 mV from its start.
     - precharge check in function, sensitivity, efficiency, match, clamp, ripple and trim
       (tests: ``test_precharge_*``); bank operating point at three corners (recorded)
   * - R14
     - With the code pins fed from vout, the macro at -17 dBm and slow_cold stalls at 0.415 V:
       S11 -2.2 dB and codes 12 to 14 all read 0.414 V. The trim misses were not the code's.
     - blocks s11 and trim at slow_cold
     - The tester drives the code pins during trim (0.8 V through 10 kOhm, stated in the port
       table); match and trim benches drive them so. Cold start at -17 dBm with fuse-driven pins
       recorded per corner.
     - rows s11 and trim at every corner; ``startup --at pin_dbm=-17`` (recorded)
   * - R15
     - The bank is not binary: steps of 0.73, 1.31 and 1.72 fF (codes 0 to 1, 7 to 8, 15 to 16)
       at typ, +1.4 LSB at the MSB, because each bit's ties are the same whatever its size. Q is
       78.8 at code 13, slow_cold.
     - degrades trim and efficiency
     - Ties scaled with the bit, and bit 4 drawn as 15 unit pairs on a narrower switch, whose
       pairs step 5 to 9 % more than the others, so that its step stays 16 LSB. Every step within
       half an LSB at each corner; bank Q of 80 at the trimmed code (the bank's own configuration).
     - bank bench (dnl_max_lsb, q_trim); row bank_q of lobrect_capbank
   * - R16
     - The rectifier and limiter leaves held six cparasitic well estimates that no drawn device
       matches, and a 7.2 mm rppd that cannot be drawn straight.
     - blocks LVS
     - Leaves hold only drawn devices; the wells hang beside the cells at the level above; the
       rppd is 90 straight legs of 80 um joined on metal.
     - lvs of lobrect_rectifier, lobrect_capbank and lobrect_limiter
   * - R17
     - Magic's IHP extraction has no n-well capacitance, so the floating wells (DF3, DF4, DP1,
       DP2 and the limiter's self-biased wells) would vanish from the extracted netlists.
     - degrades match and trim
     - Each floating well is the kit's n-well-to-substrate diode (ddnwpsub) sized from the drawn
       well, in spice/lobrect_rectifier_wells.spice and spice/lobrect_limiter_wells.spice, placed
       beside the cells by the top level and the block benches. The wells' vertical PNPs are left
       out (design_notes.md gives their estimated current).
     - every row on the extraction; rectifier_z (cp_ff)
   * - R18
     - Sensitivity, match and start-up never ran at the crossings (ss at 85 C, ff at -25 C, the
       passives crossed against the transistors).
     - unknown margins
     - Run once on the final extraction at the four crossings, the match at the codes around the
       borrowed one. Sensitivity (12.85 uA or more) and start-up hold everywhere; S11 misses only
       on a code borrowed from the other cap corner (-9.10 dB), and the code that the tester keeps
       on that die reads -14.97 dB. The trim runs on every die.
     - ``make crossings`` (recorded)
   * - R19
     - The off-bit hv ties have their source on the leg and their gate at 0 V, so they conduct
       near each leg's peak, and the bank's C and Q under the RF swing differ from the AC bench.
     - degrades the model's trim
     - Bank C and Q at every code from a large-signal run at three swings, under the tester's and
       the fuses' drive, which the model takes (benches/char_bank.sp). At the trim swing the bank
       reads 0.2 to 0.6 fF more than the AC bench and Q 115 against 129 at typ's code 7.
     - model bench at every corner; ``make bank-swing`` (recorded)
   * - R20
     - No bench counts a pad on rfp and rfn. The kit's analog I/O pad with its ESD loads each leg
       with about 242 fF, and the whole match needs about 29 fF differential, of which about
       18 fF is fixed, so even a bare 80 um pad (about 30 fF per leg) leaves no trim range.
     - blocks integration
     - The largest added capacitance per RF pin at which trim still reaches S11 of -10 dB at every
       corner with nominal coils, found on the model and run once on transistors at that point,
       is an integration rule of the datasheet with the kind of pad that meets it.
     - ``make pad-budget`` (recorded); datasheet, application

The drawn and extracted core was read again as at a design review: the clean-clone ``.ci/run`` of
142f1cd, its extractions, the typ waveforms, the design notes and the pending list, with hand
calculation and short runs on a copy where a figure is given. R21 to R26 are fixed by centring the
trim with the coils and by cutting the sign-off's CPU time.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - With the coils of the exact L match the tester's best code is code 0 at typ and slow_cold
       (parabola vertices 0.2 and -1.2), an end of the range with no neighbour below it, and
       coils or cmim at +10 % put the optimum below the bank. The trim row read +3.25 mV only
       because it compared code 0 with code 1, and the trim search counted a code outside 0 to
       31 as a lower neighbour. Five banks did not bring the fixed part (26.2 fF of 27.6 fF) down.
     - blocks trim
     - Coils below the exact match, sized on the transistors' optimum; the factor is an input of
       tools/match.py and stands in the header of benches/coils.inc. A chosen code at either end
       of the range is a miss in the search and fails the trim row's measurement.
     - trim row at three corners (codes 7, 6 and 8); ``make trim-table`` and ``make trim-coils``
       (recorded); tests ``test_trim.py`` at codes 0 and 31
   * - R22
     - At the new codes the bank's Q binds: 98 at code 4 and 69 at code 8 at slow_cold, against
       80 at the trimmed code, and the bank's share of the power grows with the code.
     - degrades margin
     - Switches of bits 0 to 3 widened for Q at the codes in use (0.65 to 0.70 fF more at code
       0), and bit 4 on 14 pairs to keep its step. Q at slow_cold is 88 or more up to code 10.
     - bank_q of lobrect_capbank at each corner's trimmed code (126.4, 98.4, 144.0); sensitivity and
       efficiency rows
   * - R23
     - In the field the bank sits at code 0 until vout passes the switch threshold, and with the
       smaller coils code 0 is a detuned state (about 1.5 dB at typ by hand, 2.8 dB with the coils
       at -10 %).
     - degrades the cold-start power
     - Start-up at -17 dBm with fuse-fed pins recorded at three corners with nominal coils and
       coils at -10 %; the startup row at -15 dBm holds at every corner.
     - startup row at every corner; ``make cold-start`` and ``tools/cold_start.py`` at -18 to -16
       dBm (recorded)
   * - R24
     - The locked clamp row listed its three attempts as sentences, which signoff reads as file
       names, and a 'tool:' row stood for what was not a fault of the tool.
     - process
     - The lock names doc/attempts/clamp_1.md to clamp_3.md, written from attempts 3, 4 and 6 of
       the limiter's record; the pending row gives the true reason, out of reach with its best
       figure.
     - clamp row with doc/attempts/clamp_1.md to clamp_3.md; ``signoff lock``
   * - R25
     - Two clean-clone runs of ``.ci/run`` took 57 and 60 min and 18,003 and 18,468 CPU s on 8
       cores, about 150 min on 2 cores before the model's benches, against a 120 min limit.
     - blocks landing on a small machine
     - 12,000 CPU s for the whole ``.ci/run``, about 9,000 for today's benches: lengths from each
       figure's remaining error, saves limited to what each measurement reads, runs in cycles of
       f0.
     - ``make bench-times`` and the clean-clone ``.ci/run`` under ``/usr/bin/time -v`` (design
       notes, run time)
   * - R26
     - With interior codes an on bit's switch gate sits at vout, the clamp level at -10 dBm, over
       a middle node near 0 V.
     - degrades reliability
     - The clamp bench prints the bank's worst lv terminal voltage beside the macro's, and the
       stress record lists it beside MP1's.
     - clamp bench (stress_bank_v beside stress_v) at every corner; design notes, device stress

A run of the trim on the extraction at the model's pad budget gave R27, which is fixed in the
datasheet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R27
     - The model's 9.0 fF pad budget fails on the extraction, where a slow die with 9 fF on each
       RF pin keeps code 0.
     - misleads integration
     - The datasheet asks for less than 9.0 fF a pin.
     - datasheet, application

Our layout-rules measurement, with a facing line taken over its whole run, gave R28 in the limiter,
which is fixed in its layout.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R28
     - A 1.4 um wide Metal1 strap from the shunt's guard ring to vss made the ring's lower side a
       wide line 0.21 um from the shunt's lower gate strip over 1.4 um, against M1.e's 0.22 um.
     - breaks a kit rule
     - The strap joins the ring under the shunt's source strap, where nothing faces it.
     - ``make layout-rules``, Metal1 row of the limiter
