Design review
=============

The first twelve rows below come from the review of the plan that was held before any design
work, with only the specification and the plan as its input. The pgood and model-bench rows
were found after the design work had begun, and the next five rows come from a review of the
first schematic, which read its netlists, operating points, node sensitivities, wider mismatch
populations and measurement code. The last four rows come from a review of the drawn core, which
also changed the model, logic and measurement code to show which checks could not fail. Each finding was shown with a failing case. The table gives
its severity, the fix now in the design, and the run that covers it with what that run showed.
Unless a row says otherwise, the figures come from ``signoff run signoff/goolna.toml`` on the
extracted netlist of lna_core, as run by ``.ci/run``.
The dac bench is a design run that no row of CI runs, and its figures come from
``signoff sim signoff/goolna.toml dac``.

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
     - rf bench, mu from 1 to 110 GHz at every corner: least 1.038 at fast_cold
   * - The emitter coil's series resistance (about 1.2 ohm) drops about 5 mV at
       4 mA, which the replica lacks, so the core runs about 15 % below the
       replica's ratio
     - serious
     - The replica's emitter carries an rppd resistor of R_Le n_core / n_replica.
     - top bench, trim_error_pct at every corner: at most 1.42 % (fast_cold)
   * - The search ends on the largest code not above target, so the error lies
       between 0 and -1 step, 2.1 % at low codes
     - minor
     - A half-step DAC cell turns on with done, so the error lies within half a
       step.
     - dac bench, half step 0.500 to 0.502 of a step at every corner, and top
       bench, trim_error_pct at most 1.42 % (fast_cold)
   * - At slow_hot the base-current drop and a resistor-defined fixed current
       need 1.405 times the nominal current, beyond the DAC's 1.3875
     - serious
     - Qd, core and replica are one unit with its own Ru, so base-current drops
       cancel over beta. I_fixed is a copy of iref.
     - top bench, untrimmed_error_pct and code at every corner: -5.5 to -9.7 %, codes 35 to 40, well off 0 and 63
   * - Vce1 = k vdd - Vbe ignored the emitter drop, about 0.35 V at slow_cold
       with k = 0.95, and the comparator's PMOS diode eats into the Vce of Q2r
     - minor
     - k near 0.98 and Vce1 = k vdd - Vbe2 - Ic (Re + R_Le). The PMOS diode is
       sized for a Vsg near 0.49 V at slow_hot.
     - rf bench, vce_max_v with vce1_v and vce_q2r_v at every corner: Vce at most 0.893 V (slow_cold), Vce1 at least 0.452 V (slow_cold), Vce of Q2r at least 0.367 V (slow_hot)
   * - One unit's thermal time constant (about 4.9 us) is longer than the
       80-cycle window, and heating moves the core current by 3.4 % a kelvin
     - minor
     - The bias runs at code 32 from the supply ramp, pgood rises 20 us after
       the rails and iref settle, and the trim error is read at least 10 us
       after done.
     - top bench, trim_error_pct: at most 1.42 % (fast_cold)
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
       ballast. mm_ok is never set. The plan allowed three recorded attempts,
       and the first met the row, so only one was made.
     - top bench, trim_mismatch over 20 samples: worst of 20 samples 2.68 %, untrimmed sigma 2.94 %
   * - Every one of the 20 samples carries the systematic error too, and the
       comparator's mirrors add 1.2 % and 0.7 % at 20 um2
     - serious
     - Systematic plus 2.8 sigma within 5 %, with at most 1 % systematic at typ.
       The comparator's mirror devices are now 256 um2 (iref diode) to
       7200 um2 (replica diode).
     - top bench, trim_mismatch, with the sigma of untrimmed_error_pct:
       worst of 20 samples 2.68 %, untrimmed sigma 2.94 %
   * - At slow_hot the transit time grows and S21 falls about 3 dB, leaving
       no margin on a 12 dB typical floor
     - serious
     - The match is designed at slow_hot and the output network is centred
       above mid-band at typical.
     - rf bench, s21_min_db at every corner: least 10.48 dB at slow_hot, 12.54 dB at typ
   * - About 45 simulation runs share 8 cores, and a transient with a 1 ps
       tstep and no tmax takes an hour
     - serious
     - Transient decks use a tstep of 10 ns and let the error control resolve
       the burst, which starts at a breakpoint. Every bench has a ``minutes``
       bound in signoff/goolna.toml (top and rf 2, core, dac and comparator 1).
     - CI wall time, and the time of one top run at slow_cold in
       the design notes (Search and top bench): 48 s of analysis for top at slow_cold on the extracted core, 6.4 minutes of wall time for the whole ``.ci/run`` on a clean clone
   * - The power lines did not add up: four replica units carry 3.0 mW and the
       comparator branch 0.75 mW
     - minor
     - Budget of 11.4 mW with M = 4 and four replica units, since cut by a
       sixteenth copy in the comparator and a smaller divider current.
     - top bench, power_mw at typ: 10.56 mW
   * - pgood was defined as high once both rails are up, but top raised it
       20 us later, so a user who followed the port table would start the
       search on cold HBTs and lose about 0.8 % to the heating after the latch
     - minor
     - The port table now says that pgood must stay low until both rails and
       iref have been settled for 20 us, also after a supply dip, and top
       raises pgood exactly 20 us after the rails settle.
     - top bench, trim_error_pct: at most 1.42 % (fast_cold)
   * - The model bench would compare the model's gain with the very S21 that
       set it, so a 1 dB error, or the planted Cout or Lp fault, would print
       near 0 dB
     - serious
     - The model bench takes its reference gain from a separate 60 GHz burst
       through the whole self-calibrated circuit (the top bench's transient)
       and prints the model's own gain beside it.
     - model bench at typ, extracted: model 12.739 dB, circuit 12.697 dB,
       gain_error_db 0.042 dB. Under the doubled series coil the model's gain
       moved to 13.010 dB and the circuit's to 12.680 dB (design notes, Model)
   * - 5 fF more at the collector takes S21 at slow_hot from 10.9 to 8.5 dB
       at 64 GHz, because the band sits on the falling side of a high-Q
       output network
     - serious
     - Ls was re-centred on the extracted collector (3.8 fF to vss) at 215 pH,
       and Le cut to 38 pH for gain, with a 40 fF input capacitor restoring
       the match. A larger Cout for a lower loaded Q gained under 0.1 dB.
     - ``make sensitivity`` outside CI, extracted: S21 at slow_hot 9.61, 10.50
       and 9.45 dB with 5 fF less, none and 5 fF more at the collector
   * - Q2 makes 18 % of the output noise, and each fF at the middle node adds
       about 0.022 dB of noise figure
     - serious
     - Each Q1 collector abuts its Q2 emitter. The extracted capacitances are
       recorded in the design notes (Drawn core) against their estimates.
     - rf bench on the extracted core, nf_db at every corner: at most 5.77 dB
       (slow_hot). The middle node has 12.1 fF in all against an estimate of
       3 fF, about 0.2 dB.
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
       The ratio's sigma sets the rest.
   * - mu's least value sits at 1 GHz, where the input DC blocks take abs(S11)
       towards 1, and above 110 GHz mu keeps falling
     - minor
     - No change. The least values are recorded from 0.1 to 300 GHz.
     - ``make mu-wide`` outside CI, extracted: mu at least 1.0004 at 0.1 GHz,
       at least 1.12 from 5 to 110 GHz and 1.006 to 1.007 at 300 GHz, over the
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
