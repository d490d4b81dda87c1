Design review
=============

The first twelve rows below come from the review of the plan that was held before any design
work, with only the specification and the plan as its input. The pgood and model-bench rows
were found after the design work had begun, and the next five rows come from a review of the
first schematic, which read its netlists, operating points, node sensitivities, wider mismatch
populations and measurement code. The next twelve rows come from a review of the first drawn
core, which read the layout script and its extracted netlist, the same layout extracted with its
wire resistance, operating points, a wider mismatch population on other seeds, and mutations of
the measurement, bench, model and logic code to show which checks could not fail. Each finding
was shown with a failing case. The next row lists the cases that the replica cut after the
search, the fix of the trim's tail, was run against during the design work. The next eight rows
come from a review of that cut and of the planned modes, which read the netlists of lna_core,
bias_dac and the comparator, sar_ctrl, the top and rf benches and the kit's npn13G2 model, and ran
operating points at the latched code. The next row was found while the wake bench was shortened
for CI's time, by reading the bench against its row, and the last by reading the documents
against runs of the whole circuit.

The table gives each finding's severity, the fix now in the design, and the run that covers it
with what that run showed. Unless a row says otherwise, the figures come from ``signoff run
signoff/goolna.toml`` on the capacitance-only extraction of lna_core, as run by ``.ci/run``.
Figures marked RC come from ``make rc``, a design run outside CI on the same layout extracted
with its wire resistance. The dac bench is a design run that no row of CI runs, and its figures
come from ``signoff sim signoff/goolna.toml dac``.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - A DC emitter resistor bypassed by cap_cmim turns the emitter capacitive
       below about 20 GHz, and beta(jw) maps it to a negative input resistance,
       so abs(S11) exceeds 1 from 2.6 to 26 GHz and mu fails
     - serious
     - No capacitor in the emitter of Q1. Mismatch is fought with per-unit base
       resistors and small unbypassed per-unit emitter ballasts.
     - rf bench, mu from 1 to 110 GHz at every corner: least 1.033 at fast_cold
   * - The emitter coil's series resistance (about 1.2 ohm) drops about 5 mV at
       4 mA, which the replica lacks, so the core runs about 15 % below the
       replica's ratio
     - serious
     - The replica's emitter carries an rppd resistor of R_Le n_core / n_replica.
     - top bench, trim_error_pct at every corner: at most 1.79 % (fast_cold)
   * - The search ends on the largest code not above target, so the error lies
       between 0 and -1 step, 2.1 % at low codes
     - minor
     - A half-step DAC cell turns on with done, so the error lies within half a
       step.
     - dac bench, half step 0.500 to 0.502 of a step at every corner, and top
       bench, trim_error_pct at most 1.79 % (fast_cold)
   * - At slow_hot the base-current drop and a resistor-defined fixed current
       need 1.405 times the nominal current, beyond the DAC's 1.3875
     - serious
     - Qd, core and replica are one unit with its own Ru, so base-current drops
       cancel over beta. I_fixed is a copy of iref.
     - top bench, untrimmed_error_pct and code at every corner: -5.0 to -11.1 %, codes 34 to 41, well off 0 and 63
   * - Vce1 = k vdd - Vbe ignored the emitter drop, about 0.35 V at slow_cold
       with k = 0.95, and the comparator's PMOS diode eats into the Vce of Q2r
     - minor
     - k near 0.98 and Vce1 = k vdd - Vbe2 - Ic (Re + R_Le). The PMOS diode is
       sized for a Vsg near 0.49 V at slow_hot.
     - rf bench, vce_max_v with vce1_v and vce_q2r_v at every corner: Vce at most 0.896 V (slow_cold), Vce1 at least 0.452 V (slow_cold), Vce of Q2r in the search at least 0.368 V (slow_hot)
   * - Heating moves the core current by 3.4 % a kelvin at fixed Vbe, and
       the units warm as the search runs (the kit's model gives one unit
       11.35 K/mW and 0.43 pJ/K, about 5 ns)
     - minor
     - The bias runs at code 32 from the supply ramp, pgood rises 20 us after
       the rails and iref settle, and the trim error is read at least 10 us
       after done.
     - top bench, trim_error_pct: at most 1.79 % (fast_cold)
   * - The comparator's high-impedance node can reach 1.5 V with vdd_logic at
       1.08 V, and a diode clamp to vdd_logic would back-power the logic rail
     - minor
     - An NMOS pass device gated by vdd_logic carries the node to the logic
       stages, with a leaking pull-down behind it.
     - comparator bench with vdd at 1.575 V, run by ``make comparator`` in CI:
       inverter input at most 0.854 V with vdd_logic at 1.08 V and 0.060 V with
       vdd_logic at zero, over the four corners
   * - The kit draws every npn13G2 area with a 10 % sigma, so the untrimmed
       core-to-replica ratio has a sigma of 6 % with 8 and 4 units, and the
       worst of 20 samples lands near 13 %
     - serious
     - Separate unit instances with their own base resistor and emitter
       ballast. mm_ok is never set. The first of the plan's three attempts
       met the row. The later review of the trim's tail led to attempts 2
       and 3, and attempt 3, a replica of eight units cut after the search, is
       kept (below).
     - top bench, trim_mismatch over 20 samples: worst of 20 samples 3.80 %, untrimmed sigma 2.79 %
   * - Every one of the 20 samples carries the systematic error too, and the
       comparator's mirrors add 1.2 % and 0.7 % at 20 um2
     - serious
     - Systematic plus 2.8 sigma within 5 %, with at most 1 % systematic at typ.
       The comparator's mirror devices are now 256 um2 (iref diode) to
       14,250 um2 (replica diode, for the eight-unit replica's 4 mA).
     - top bench, trim_mismatch, with the sigma of untrimmed_error_pct:
       worst of 20 samples 3.80 %, untrimmed sigma 2.79 %
   * - At slow_hot the transit time grows and S21 falls about 3 dB, leaving
       no margin on a 12 dB typical floor
     - serious
     - The match is designed at slow_hot and the output network is centred
       above mid-band at typical.
     - rf bench, s21_min_db at every corner: least 10.21 dB at slow_hot, 12.01 dB at typ
   * - About 45 simulation runs share 8 cores, and a transient with a 1 ps
       tstep and no tmax takes an hour
     - serious
     - Transient decks use a tstep of 10 ns and let the error control resolve
       the burst, which starts at a breakpoint. Every bench has a ``minutes``
       bound in signoff/goolna.toml (top and rf 4, model 6, core, dac and
       comparator 1).
     - CI wall time, and the time of one top run at slow_cold in
       the design notes (Search and top bench): 77 s for top at slow_cold on
       the redrawn core, 8.4 minutes of wall time for the whole ``.ci/run``
       on a clean clone
   * - The power lines did not add up: four replica units carry 3.0 mW and the
       comparator branch 0.75 mW
     - minor
     - Budget of 11.4 mW with M = 4 and four replica units, since cut by a
       sixteenth copy in the comparator and a smaller divider current.
     - top bench, power_mw at typ: 7.35 mW, since the replica is cut after
       the search
   * - pgood was defined as high once both rails are up, but top raised it
       20 us later, so a user who followed the port table would start the
       search on cold HBTs and lose about 0.8 % to the heating after the latch
     - minor
     - The port table now says that pgood must stay low until both rails and
       iref have been settled for 20 us, also after a supply dip, and top
       raises pgood exactly 20 us after the rails settle.
     - top bench, trim_error_pct: at most 1.79 % (fast_cold)
   * - The model bench would compare the model's gain with the very S21 that
       set it, so a 1 dB error, or the planted Cout or Lp fault, would print
       near 0 dB
     - serious
     - The model bench takes its reference gain from a separate 60 GHz burst
       through the whole self-calibrated circuit (the top bench's transient)
       and prints the model's own gain beside it.
     - model bench at typ, extracted: model 12.260 dB, circuit 12.221 dB,
       gain_error_db 0.039 dB. On the first drawing, under the doubled series
       coil, the model's gain moved to 13.010 dB and the circuit's to
       12.680 dB (design notes, Model)
   * - 5 fF more at the collector takes S21 at slow_hot from 10.9 to 8.5 dB
       at 64 GHz, because the band sits on the falling side of a high-Q
       output network
     - serious
     - Ls was re-centred on the extracted collector (3.8 fF to vss) at 215 pH,
       and Le cut to 38 pH for gain, with a 40 fF input capacitor restoring
       the match. A larger Cout for a lower loaded Q gained under 0.1 dB. On
       the redrawn core Ls is 210 pH and Lp 155 pH.
     - ``make sensitivity`` outside CI, extracted: S21 at slow_hot 9.04, 10.18
       and 9.17 dB with 5 fF less, none and 5 fF more at the collector, with
       Ls at 210 pH and Lp at 155 pH on the redrawn core
   * - Q2 makes 18 % of the output noise, and each fF at the middle node adds
       about 0.022 dB of noise figure
     - serious
     - Each Q1 collector abuts its Q2 emitter. The extracted capacitances are
       recorded in the design notes (Drawn core) against their estimates.
     - rf bench on the extracted core, nf_db at every corner: at most 5.91 dB
       (slow_hot). The middle node has 12.8 fF in all against an estimate of
       3 fF, and deleting its capacitors gains 0.23 dB at typ.
   * - Wider mismatch populations put the trimmed error beyond 5 %, one sample
       at 7.7 %, with the comparator's iref diode at 64 um2 and its threshold
       stage at 16 um2
     - serious
     - An error budget measured contributor by contributor (``make budget``).
       The comparator's offset sigma fell from 0.58 to 0.29 %, 0.14 of the
       ratio's 1.98 %, with longer mirror devices and a sixteenth copy.
     - ``make mismatch60`` outside CI, extracted: signed trimmed error over 60
       samples at typ with a mean of -0.13 % and a sigma of 1.97 %, so mean
       plus three sigma is 6.0 %, above the 5 % aim, with no sample beyond 5 %.
       The ratio's sigma sets the rest. On the core drawn with the cut
       replica the same run gives -0.25 %, 1.57 % and 4.97 %.
   * - mu's least value sits at 1 GHz, where the input DC blocks take abs(S11)
       towards 1, and above 110 GHz mu keeps falling
     - minor
     - No change. The least values are recorded from 0.1 to 300 GHz.
     - ``make mu-wide`` outside CI, extracted: mu at least 1.0004 at 0.1 GHz,
       at least 1.147 from 5 to 110 GHz and 1.007 to 1.008 at 300 GHz, over the
       four corners
   * - The rf bench's picks of the gain, the worst cases, the worst Vce and the
       source temperature were untested, so a swap of S12 for S21 or of least
       for greatest passed every test
     - serious
     - The picks live in measure/amplifier.py with tests in both orders, and a
       test builds the rf bench's deck around a matched attenuator at -10 C
       and 85 C.
     - ``make test``: each of 20 swaps planted in a copy of the code (S12 for
       S21, least for greatest, the sign of dtemp and others) failed at least
       one test. Moved band edges and the output-side mu were not among them,
       and they passed every test (below)
   * - Every via of the first drawing was one 9 ohm cut, so each Re pad
       reached the emitter strip through about 20 ohm and each Cu plate its
       base through up to 39 ohm. On an RC extraction S21 at slow_hot fell
       from 10.48 to 5.85 dB and the noise figure rose from 5.77 to 7.62 dB
     - serious
     - A cut array across every pad, neck and strip end, a 1.6 um Metal3
       emitter bus with its port in the middle, Metal5 necks to the Cu
       plates, and vss on a grid of every metal (design notes, Drawn core,
       Single cuts in the RF paths).
     - RC: S21 and the noise figure lie within 0.16 dB and 0.13 dB of the
       capacitance-only figures at every corner. S21 at slow_hot is
       10.10 dB (RC) against 10.21 dB, the noise figure at typ 4.39 dB (RC)
       against 4.29 dB
   * - About 69 ohm sat between the Q2 bases and ground (a 0.24 um line,
       single cuts to the damping resistor and the bypass's return), and on
       an RC extraction mu fell to 0.878 at fast_cold, below 1 from 42 to
       63.5 GHz
     - serious
     - A 1.7 um Metal1 cascode bar under the whole row, and the bypass split
       into three damped branches, one at each end of the bar and one fed
       from its middle, every one on the vss grid.
     - RC: mu from 1 to 110 GHz at least 1.034 (fast_cold), and 1.146 from 5
       to 110 GHz. With 10, 20 and 30 pH added at each Q2 base it is 1.110,
       1.070 and 1.028 (design notes, Cascode bar inductance)
   * - The replica's emitters returned on a thin Metal1 line and the core's
       through stacks to a Metal3 strip, so at a fixed core current the
       replica drew 9.4 % less than its share on an RC extraction, and the
       trim landed 9.9 % off at typ and ran to code 63 at fast_cold
     - serious
     - Every replica unit has a core unit's base plate, stacks, emitter strap
       and pad arrays. Its bus reaches xrle through wide trunks and a sheet,
       and xrle, drawn as eight pieces, keeps the emitter coil's 1.43 ohm.
     - core bench at a fixed 4 mA: the replica draws 3.985 to 3.996 mA (RC)
       and 3.993 to 4.017 mA. RC: trim error at most 1.63 % (slow_hot),
       codes 37 to 42
   * - Magic extracts no inductance, and the cascode line and the emitter
       strip were tens of um long
     - minor
     - Each line estimated by hand and kept short. Le of 38 pH counts the
       emitter bus and tabs (3.6 pH), Ls the collector bar (3 pH), whose
       port moved to its middle.
     - design notes, Drawn core, Line inductance, and the cascode bar test
       with added inductance above
   * - The documents said that drawing cost about 0.8 dB of noise figure
       against the schematic's 3.35 dB with the same coils, but with the
       coils of the time the schematic gave 3.84 dB
     - minor
     - The documents give the cost measured against the schematic with the
       same coils, and the share of each node from deleting its extracted
       capacitors.
     - ``signoff sim signoff/goolna.toml core --corner typ --schematic``:
       3.84 dB, against 4.29 dB extracted. Deleting the middle node's
       capacitors gains 0.23 dB, the unit bases' 0.19 dB (design notes,
       Noise figure after the redraw)
   * - Qd sat at 1.07 V of Vce at slow_hot, above the 1 V of the cascode, and
       the dump diode's comment said that the dump node follows vbias while
       it sat 120 to 260 mV below it
     - minor
     - The 1 V rule holds for the cascode HBTs, which carry the RF swing. Qd
       and the dump diode carry DC only, under the kit's BVceo of at least
       1.4 V. The comment now gives the dump node's drop.
     - dac bench: Qd's Vce at most 1.21 V (slow_hot, code 63), the dump node
       0.06 to 0.60 V below vbias, steps within 0.13 of an lsb of each other
   * - A population of 60 samples at typ on other seeds had one trimmed
       error at 7.31 %, 3.6 sigma out against the budget's 2.03 %
     - serious
     - The tail follows the four replica units' area draws taken together.
       Attempts 2 and 3 of the mismatch plan were made, and attempt 3 is
       kept: the replica has the core's eight units and is cut once the code
       is latched, and every Ru is 160 kohm.
     - ``make mismatch60`` on the redrawn core: mean -0.25 %, sigma 1.57 %,
       mean plus three sigma 4.97 % against 6.0 % before, worst -3.80 %
       (design notes, Mismatch of the core-to-replica ratio)
   * - The rf bench's guard compared its two copies with each other, so a
       reference shared by both starved them alike (2.08 mA each at typ) and
       every row of the bench was met
     - serious
     - The rf bench holds each copy's core current to 200 times its 20 uA
       reference within the 5 % trim limit, through measure/amplifier.py. The
       attenuator stand-in of the tests draws a current set by its code bits,
       done and iref.
     - ``signoff sim signoff/goolna.toml rf --corner typ``: core current
       3.998 mA (-0.04 %). The same run with both copies on one reference
       stops at -48.11 %. Reversed code bits, done tied low and a dropped
       range check of the code each fail a test of tests/test_rf.py
   * - The model bench judged the gain alone, so the model's noise voltage
       times 100, its phase held at 0 or its 1 dB point 20 dB low passed it
     - serious
     - Rows of the project's own at typ: the model's phase against the burst
       through the self-calibrated circuit within 5 degrees, its noise figure
       from its own output noise against the circuit's within 0.3 dB, and
       its compression near the 1 dB point against the circuit's bursts
       within 0.3 dB. A test runs the bench's parameter code on known values.
     - ``signoff sim signoff/goolna.toml model --corner typ``, model against
       the extracted core: 2.65 degrees, 0.022 dB and 0.087 dB. Each of the
       three changes made in a copy of the model failed its row (design
       notes, Model)
   * - Moving the pass band's low edge from 57 to 58 GHz, the match band's
       from 59 to 60 GHz or the stability band's high edge from 110 to 80 GHz,
       or taking mu from the output side, passed every test, because each
       fixture put its extreme at one edge and every direct mu case had S11
       equal to S22
     - serious
     - The band tests put the extreme on each edge in turn with a worse point
       just outside, and an amplifier with S11 unlike S22 holds mu to a value
       worked by hand.
     - tests/test_rf.py: each of the four changes fails at least two tests
   * - The reset test read the outputs one clock after pgood fell, so a
       synchronous reset passed it, although pgood is asynchronous
     - serious
     - The test reads every output 3 ns after each fall, before the next clock
       edge, and again just after it.
     - ``signoff sim signoff/goolna.toml logic``: unknown_outputs 0. A copy of
       sar_ctrl reset on the clock alone gives 20
   * - The documents gave 6.4 minutes for the whole CI, an AM-PM figure from
       no named run and the flow's figures as extracted, the series-coil
       fault said that Ls is drawn, and the layout's picture was 116 kB with
       no generator in it
     - minor
     - The CI time is taken from the last clean-clone run, the AM-PM figure
       is dropped, the flow's figures are marked routed, the fault patch
       says that Ls is set at twice its value, and layout/picture.py writes
       its name into the PNG and refuses one over 100 kB.
     - README.md and the design notes give the CI time. doc/lna_core.png is
       under 100 kB
   * - The replica cut after the search: when its feed is cut its eight base
       currents return to Qd and the core, its neighbours cool, the off
       switch leaks into the cut feed, the divider carries the replica's
       base current during the search only, and HBTs at zero current stall
       an operating point
     - serious
     - The comparator trips at 197.8 iref, so the core's step of about 8 /
       beta when the feed is cut lands on target at typ. The cooling was
       estimated by hand (about 0.21 % of core current, not simulated).
       The core bench feeds the replica as during the search.
     - top bench at every corner: trim error at most 1.79 % (fast_cold), Q2r
       keeps 0.37 V of Vce in the search at slow_hot (rf bench). ratio
       bench: the step is 1.05 % with a sigma of 0.03 %. dac bench: the
       half step falls to 0.37 of a step at slow_hot through the switch's
       leakage
   * - The cut replica's Q1r held 1.10 to 1.17 V of Vce once done cut its
       feed, because replica_middle floated up below the cascode base, and a
       standby that opens the cascode divider would do the same to the core.
       The vce row read one Q1 unit and Q2 only
     - serious
     - A long nmos diode behind 4 kohm clamps each middle node near 0.9 V
       whenever its stack carries no collector current. The rf bench's
       vce_max_v is the greatest over every HBT of the core, replica
       included, at the latched code with the replica cut.
     - rf bench at every corner: vce_max_v at most 0.916 V (slow_hot).
       states bench at fast_cold and slow_hot: every HBT at most 0.944 V in
       the search, the cut, standby and without iref. At 85 C with 1.575 V,
       which no corner runs, operating points put the cut Q1r at 1.05 V and
       the standby middle nodes at up to 1.09 V (design notes, Off states at
       85 C and 1.575 V)
   * - Without iref, xnr held 1.49 V and xma 1.35 V from drain to source at
       fast_cold, and cmp read high, so a search begun before iref arrived
       would latch code 0
     - moderate
     - pgood means both rails and iref settled (ports table). xnk and xak,
       with their gates on vdd_logic, keep xnr, xma and their switches
       within 1.32 V. The comparator's iref_ok holds the search, which waits
       40 cycles once iref returns.
     - states bench, iref at zero: every sg13_lv device at most 1.32 V at
       fast_cold (the logic rail) and 1.19 V at slow_hot. Row trim_late_iref,
       top at typ with iref on 5 us after pgood: code 38 after 206 cycles,
       0.41 %. A dc sweep puts iref_ok's rise at 18 to 44 % of iref
   * - xrs's off gate sits at vdd_logic below vbias at slow_hot, so it leaks
       into the cut replica's feed
     - minor
     - Not changed. xrp holds the replica's bases at ground, and the
       current only lowers Qd's share.
     - states bench, cut state: 45.7 nA at slow_hot (code 43), 0.2 pA at
       fast_cold. No crossing with fast MOS at 85 C was run
   * - A standby's power was held up by the iref copies (xnr alone 75 uW),
       and cutting nref instead would make the wake about 1 us
     - serious
     - iref's own diode stays live. Standby opens xnr's, xm2's, xma's and
       xmb's drains and the cascode divider's foot, holds x at nref and q
       low. iref must keep flowing in standby (datasheet, Standby).
     - Rows standby_power and wake: 1.24 uW at typ (0.60 to 1.93 uW over
       the corners), wake 148.8 to 158.7 ns from the fall of standby against
       200 ns. The wake with iref stopped was not simulated
   * - Edges of standby against the search: a resumed search could decide a
       bit on a cmp sampled while the bias wakes, and a pgood drop in
       standby could leave no measured code
     - serious
     - The analog takes sleep only from sar_ctrl's register. A standby in
       the search restarts it with the full settle wait once standby falls,
       and a falling pgood resets the search whatever standby is.
     - logic bench: 0 failures over standbys after the latch, a standby at
       every cycle of a bit's window, a pgood drop in standby and a late or
       lost iref, 40 cases. The planted fault standby_clears_code fails 421
       checks. Row trim_standby_in_search: code 38 after 129 cycles, 0.41 %
   * - The core's cooling when the replica is cut was a hand estimate
       (-0.21 % of core current), since the kit couples no heat between
       units
     - moderate
     - The thermal bench couples the thermal nodes of every core and
       replica unit (npn13G2_5t) through a point source on a silicon
       half-space at the drawn slot positions. No correction was due.
     - ``make thermal`` on the schematic: the cut moves the core current by
       -0.005 % at typ and +0.057 % at slow_hot, against 0.5 % (design notes,
       Cooling of the core, simulated)
   * - README and datasheet gave the HBTs' thermal time constant as about
       5 us
     - minor
     - Both give the kit's 11.35 K/mW and 0.43 pJ/K, about 5 ns, say what the
       20 us before pgood cover, and that no bench shows the slower warming
       through the substrate and the package.
     - README, Ports. Datasheet, Start-up and pgood
   * - CI's corners move resistors, capacitors and HBTs together, so slow
       HBTs never meet fast passives
     - minor
     - ``make crossings`` adds slow HBTs at 85 C and 1.425 V with fast
       passives, and fast HBTs at -10 C and 1.575 V with slow passives.
     - ``make crossings``, every row met at all six crossings: at
       cross_slow_hot_fast_passives S21 10.04 dB, noise figure 5.99 dB, trim
       1.03 %; at cross_fast_cold_slow_passives S11 -10.89 dB, trim 0.86 %
       (design notes, Crossings)
   * - The wake bench read the wake from the fall of sleep, not of standby,
       and after 3 us of standby, before vbias had drained
     - serious
     - sleep falls at the second clock edge after standby falls, a cycle
       sooner. The bench counts from the fall of standby at the slowest
       clock phase, from the standby operating point, and reads its settled
       gain alike (trtol=1).
     - Row wake: 153.7 ns at typ, 158.7 ns at slow_cold, of which 101.3 ns
       is the synchroniser's. The logic testbench fails a sleep still high
       at the second edge (design notes, The wake read from sleep, after a
       short standby)
   * - Documents claimed a settled bias at done, standby with pgood low,
       the standby power at once, a 50 ohm output, every row met
     - moderate
     - Reworded to what the circuit does.
     - No run. Datasheet and README
