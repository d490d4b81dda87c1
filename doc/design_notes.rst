Design notes
============

Each note gives a failure met during the design, its cause and the fix. Figures
name the run that made them. Every figure here comes from the schematic unless
it says otherwise.

Input device
------------

One npn13G2 unit (Nx = 1, emitter 0.07 by 0.9 um) was characterised at 60 GHz by ``make unit``
(typical corner, Vce = 0.6 V). The deck solves the four noise terms exactly from four noiseless
source terminations (a short, 400 ohm, +j400 ohm and -j400 ohm), and a .noise run at the fitted
optimum agrees with the fit within 1e-5 dB. The 0.5 V rows differ by at most 0.02 dB in NFmin and
10 ohm in Rs,opt.

.. list-table::
   :header-rows: 1

   * - Ic per unit (mA)
     - NFmin (dB)
     - Rs,opt (ohm)
     - Xs,opt (ohm)
   * - 0.1
     - 1.786
     - 329
     - 549
   * - 0.2
     - 1.631
     - 387
     - 532
   * - 0.3
     - 1.601
     - 414
     - 510
   * - 0.4
     - 1.609
     - 428
     - 486
   * - 0.5
     - 1.633
     - 434
     - 463
   * - 0.6
     - 1.664
     - 437
     - 442
   * - 0.8
     - 1.735
     - 435
     - 403
   * - 1.0
     - 1.810
     - 427
     - 369
   * - 1.5
     - 2.000
     - 401
     - 304
   * - 2.0
     - 2.190
     - 372
     - 255

NFmin is lowest at 0.3 mA a unit. Eight units give Rs,opt of 52 ohm there and 54 ohm at 0.5 mA,
which costs 0.03 dB and makes the 4 mA of the power budget, so Q1 has eight units at 0.5 mA each.

DC blocks in the characterisation deck
   A 1 F DC block cost ngspice's AC solution a few percent of precision. The deck uses a 1 pF block
   and cancels it in the source termination.

RF core
-------

Base-resistor capacitance
   The kit's rppd model puts half of its body capacitance at each end. A 40 kohm piece at the base
   cost 0.5 dB of noise figure, and a 5 kohm piece cost 0.25 dB through its own noise. Ru is split
   into 10 kohm at the base and 120 kohm to vbias.

Cascode size
   Eight cascode units left S21 about 3 dB short. Q2 has four units at 1 mA each, which halves the
   collector capacitance at the output.

Cascode divider current
   Q2 runs at 1 mA a unit, where its beta is about 260 at slow_hot rather than the 417 of the plan,
   so Q2 and Q2r draw 23 uA of base current there. The first divider carried 268 uA at slow_hot,
   11.6 times that. Rd1 is now 191 ohm and Rd2 9.4 kohm, so the divider carries 157 uA at typ and
   134 uA at slow_hot, 5.8 times the base current. This saved 0.23 mW and cost at most 0.013 dB of
   S21 and 0.006 dB of noise figure (rf bench on the schematic, four corners). With the
   eight-unit replica fed during the search, Q2r draws as much base current as Q2, so the divider
   carries about 4.3 times the base current at slow_hot while the search runs, by hand from the
   same figures. Through the divider's 187 ohm the cascode base then sits about 3 mV lower than
   after the cut. Q1 and Q1r see that drop alike during the search, and after the cut it moves
   the core by about 3 mV over an Early voltage of 150 V, so the rule of ten is not restored.

Output network and the planted fault
   With the coils found by a search over the worst-corner S21 at an S11 near -11.5 dB (Lb 100 pH,
   Le 51 pH, Ls 259.5 pH, Lp 177 pH), halving or doubling Lp or Cout left S21 at 10.6 dB or more at
   every corner in the ``core`` bench, so spec:s21 would not catch such a slip. Doubling Ls gives
   3.5 dB at slow_hot and 7.6 dB at typical in the same bench, so the planted output-match fault
   doubles Ls. It gave 7.58 dB in the rf bench at typ. On the extracted core with Ls at 215 pH,
   doubling it gives 6.59 dB at slow_hot and 10.61 dB at typ in the core bench. On the redrawn
   core with Ls at 210 pH, doubling it gives 6.08 dB at slow_hot and 9.98 dB at typ in the rf
   bench (``signoff sim signoff/goolna.toml rf --corner slow_hot,typ`` on a patched copy).

Noise contributions
   At typical (F = 2.20 in the ``core`` bench) the source makes 46 % of the output noise, Q1 24 %,
   Q2 18 %, Lb 3.6 %, the Ru 3.5 %, the Re 2.0 %, Le 1.2 %, the damping resistor 1.2 % and Ls with
   Lp 1.0 %. The rppd resistors make thermal noise in .noise.

Bias DAC
--------

Wide single finger
   A 1600 um PMOS drawn as one finger gave a Vsg of 0.82 V at 2 mA instead of
   0.47 V, because the kit's model loses its width scaling past 10 um a finger.
   Every wide device is now split into fingers of 10 um or less.

Headroom at slow_hot
   With unit sources of four 3 um by 1 um fingers and 0.5 um of switch a unit,
   the Vds margin at code 63 was 0.038 V at slow_hot and the on-switch drop
   34 mV. Units are now four 4.2 um by 0.7 um fingers with 1 um of switch, which
   gives 0.089 V (``signoff sim signoff/goolna.toml dac --corner slow_hot``).
   The model's saturation voltage bottoms out near 0.12 V, so wider devices gain
   little more. Beta at slow_hot is about 290 at 0.5 mA, below the 417 of the
   plan, so the base-resistor drop Ib Ru reaches about 0.38 V there.

Fixed-current scaling
   The NMOS and PMOS copies of iref run at a higher drain voltage than their
   diodes, which put code 32 at +6.8 % at typ. The PMOS reference was made
   8.5 units wide, so code 32 now spans 484 to 522 uA over the corners
   (``dac`` bench, all four corners).

Off switch above zero Vsg
   At the slow corners and high codes, vbias plus the switch drop exceeds
   vdd_logic (1.08 V), so the off switch sees a Vsg of +0.028 V at slow_cold
   and +0.109 V at slow_hot. The leakage through the worst off switch is 15 nA
   at slow_hot and code 63, about 0.002 of a step. This stays open, because a
   lower vbias needs a smaller Ru, which would weaken the mismatch degeneration. With the
   160 kohm Ru of the cut replica the off switch reaches +0.165 V at slow_hot (dac bench,
   vsg_off_max_v). Its leakage was not measured again, but the dac bench's steps at slow_hot
   stay within 0.13 of an lsb of each other and never fall below 0.87 of one.

Collector-emitter voltage of Qd and the dump diode
   Qd and the dump diode are diode-connected through their own Ru, so their Vce is vbias less
   the Re drop: Vbe plus Ib Ru. With the 160 kohm Ru of the cut replica it is 1.081 V at code 32
   and 1.211 V at code 63 at slow_hot, and 1.027 V and 1.105 V at slow_cold
   (``signoff sim signoff/goolna.toml dac``, vce_qd_code32_v and vce_qd_max_v, schematic). The
   1 V rule is kept for the cascode HBTs, whose Vce the divider sets and which carry the RF swing
   on top of it. Qd and the dump diode carry DC only, through a 160 kohm base feed that raises
   their breakdown above BVceo, and 1.21 V stays 0.19 V below the minimum BVceo of 1.4 V in the
   kit's process specification (SG13G2 Process Specification, section 3.1). A lower Vce would
   need a smaller Ru, and Ru must equal the core unit's so that base-current drops cancel.

Dump node below vbias
   The dump diode carries only the current of the sources that are switched off, so it sits
   below vbias by 0.11 V at code 32 and 0.34 V at code 63 at typ, and by 0.21 V and 0.60 V at
   slow_hot (dac bench, dump_drop_code32_v and dump_drop_code63_v). A source's drain therefore
   moves when its bit switches. The steps stay within 0.13 of an lsb of each other at every
   corner (dnl_max_lsb, 0.128 at slow_hot), so the comment in spice/bias_dac.sp now says this,
   and the circuit is kept.

Comparator
----------

Pass-node restorer
   A pull-down gated at nref overpowered the level restorer on the pass
   device's output and left that node at 0.76 to 0.97 V with vdd_logic at
   1.08 V. The restorer was removed. The pull-down is now an NMOS with its gate
   at vss, which only leaks, and leaks more than the pass device, so the node
   stays at 64 mV or less with vdd_logic at zero.

Comparator offset
   The first cut had an offset of -0.77 %, then up to -1.47 %, from three
   causes. The small diode that biases the cascode adds its iref to the replica
   diode's current, so the NMOS copy is 25.25 iref. An NMOS diode-stack clamp
   leaked 13 uA at the trip point and was replaced by a PMOS clamp gated at
   nref. Even at L = 8 um the NMOS copy moves about 1 % per 0.1 V of Vds, and an
   inverter tripped with the copy's drain 0.16 V below nref, which cost 1.7 %.
   A threshold stage made of one finger of the iref diode against a quarter of
   iref now trips with that node at nref. The offset was then -0.10 to +0.22 %
   over the corners (``comparator`` bench).

Comparator offset from device length
   With a quarter copy of the replica current the comparator's offset had a sigma of 0.58 % over
   40 samples at typ (``make budget``). The kit draws each MOS instance's length with a sigma of
   2 nm whatever its width, which at 0.5 um moved the trip by about 0.27 % for each device of the
   PMOS pair, and the 64 um2 iref diode added about 0.28 %. The threshold stage moves the trip by
   only about 0.012 % per mV, because it sits behind the gain of the high-impedance node. The PMOS
   pair is now 1.5 um long and every NMOS on nref is made of 2 um by 16 um fingers, with an iref
   diode of 256 um2, and the sigma is 0.29 %.

Sixteenth copy
   The mirrored branch now takes a sixteenth of the replica current, which saved 0.56 mW at typ
   (top bench). The cascode's reference takes an eighth of iref through the replica diode, so the
   trip lies 0.125 % below target, and the comparator bench reads -0.21 to -0.13 % over the
   corners. At fast_cold the replica reads 0.57 % high and the comparator trips 0.21 % low, so the
   search keeps code 37 and the trimmed error there is 1.15 % (top bench, schematic). With the
   eight-unit replica the branch still carries 6.25 iref at the trip, a thirty-second of the
   replica current less the 1.1 % by which the trip is set low (Mismatch of the core-to-replica
   ratio, Attempt 3).

Search and top bench
--------------------

Unsubstituted path in d_cosim
   Passing ``$ROOT/...`` to ngspice unchanged left Icarus without a file, and the run spun with no
   error printed. signoff substitutes ``$ROOT`` in a deck and its includes, and the rf bench does the
   same in the decks it writes.

Upper case in the search's path
   ngspice lower-cases the sim_args of a d_cosim model, so a project checked out under a path
   with capital letters (``mktemp -d`` makes such names) pointed Icarus at a file that does not
   exist. The run then hung with no error, or not, from one run to the next, and the four search
   tests of a clean-clone CI run timed out. The rf bench and the search tests now reach
   sar_ctrl.vvp through a link in their run folder by its relative name, as signoff does for the
   top bench.

Reset at time zero
   ivlng sets the Verilog inputs to 0 before any always block waits, so there is no pgood edge at
   time zero and code and done read 0 for the first clock period. The bench's clock runs from time
   zero, so the logic takes its reset state at the first edge (12.5 ns), long before the rails start
   at 1 us.

Clock edges and step count
   A 2 fF wire load behind the 50 ohm clock source made a 0.1 ps pole at every clock edge, and
   XSPICE tightens the truncation tolerance. A run took 97 k accepted and 48 k rejected steps. The
   loads on clk and pgood were removed, because the logic's input bridges model no capacitance, and
   the run fell to about 25 steps a clock period.

Burst without a breakpoint
   ngspice puts no breakpoint where a SIN source's delay ends. One step spanned the whole 1 ns
   burst, landed on a zero of the sine, and rf_out measured zero. A zero-volt PWL in series with the
   source now puts a breakpoint at the burst's start.

Burst too short
   With a 1 ns burst and a 0.5 ns window the gain at typ read 0.35 dB high because the output had
   not settled. The burst is now 2 ns long and measured over its last 1 ns, which agreed with a 3 ns
   run within 0.001 dB. On the drawn core, a 2 ns burst of the wake bench read over each quarter
   of a nanosecond agreed within 0.01 dB from 0.2 ns on (a scratch copy of that bench at typ that
   saved rf_out), so the top and wake benches now read 0.5 ns bursts over their second half. The
   top bench's gain came out as before, 12.25 dB at typ and 10.53 dB at slow_hot
   (``signoff run signoff/goolna.toml``), and the model's phase against that burst 2.79 degrees
   against 2.75.

Two copies sharing one reference
   The first rf bench gave both its S-parameter copy and its noise copy of goolna_analog the same
   iref node, so each comparator took 10 uA and each core ran at 2.09 mA. S21 read 1.8 dB low at
   typ. Each copy now has its own reference source. The bench's first guard only compared the two
   copies' core currents, which a shared reference starves alike, so it could not catch this
   slip. The bench now also holds each copy's core current to 200 times the 20 uA reference
   within the specification's 5 % trim limit (measure/amplifier.py). ``signoff sim
   signoff/goolna.toml rf --corner typ`` gives 3.998 mA (-0.04 %), and the same run on a copy of
   the bench with both copies on one reference stops at 2.076 mA (-48.11 %). At the other
   corners the error is -0.62 % (slow_cold), -0.80 % (slow_hot) and -1.65 % (fast_cold), on the
   extracted core.

Run time
   One top run at slow_cold took 56 s of CPU on the schematic (``signoff sim
   signoff/goolna.toml top --corner slow_cold --samples 0 --schematic``) and 48 s of analysis on
   the extracted core, once the transient ran on KLU (Drawn core, Sparse factors of the extracted
   core). The whole ``.ci/run`` on a clean clone, with both configurations signed off on the
   extracted core, took 6.4 minutes of wall time and 40 minutes of CPU on 8 cores. With the
   model, logic and flow benches and the logic fault added it took 9.4 minutes of wall time
   (exit 0, empty HOME), of which the goolna configuration's rows took 382 s and its three
   faults 149 s. ``signoff run signoff/goolna.toml`` alone took 8.3 minutes and 41 minutes of CPU.

Time-outs on the redrawn core
   The redrawn core with its eight-unit replica extracts to a larger netlist, and one top run at
   slow_cold took 77 s alone (``signoff sim signoff/goolna.toml top --corner slow_cold --samples
   0``, extracted). In a clean-clone ``.ci/run`` that shared the machine with a 60-sample design
   run, the top runs took 80 to 114 s, and top at slow_cold, three of the 20 samples and the rf
   bench at slow_cold outlasted their 2 minutes, so ten rows gave no value and both circuit faults
   could catch nothing. The top and rf benches now have 4 minutes and the model bench 6. The
   whole ``.ci/run`` on a clean clone with an empty HOME, with the machine to itself, then took
   8.4 minutes of wall time (exit 0), of which the goolna configuration's rows took 340 s and its
   three faults 137 s.

CI time with the wake bench
   With the wake bench running the whole circuit and its search from the supply ramp at every
   corner, the clean-clone ``.ci/run`` took 17.6 minutes of wall time (exit 0), of which the
   goolna configuration's rows took 811 s, and 16.7 minutes (754 s) in a second clean-clone run,
   against 11.9 minutes with the first wake bench, which started from operating points. That is
   over the aim of 15 minutes. A timeline 5 us shorter with a 20 ns step took 4.9 minutes at
   slow_hot (``signoff sim signoff/goolna.toml wake --corner slow_hot``), about a minute less,
   and was not kept. Sharing one calibration transient among the rf, states and wake benches was
   not done.

   The sign-off run starts the benches of the project's own rows after every run of the locked
   rows, so the wake bench's four runs ended the stage: they started at 345 to 409 s and took 285
   to 336 s. A run without bursts took 76 s of the 309 s at typ; each nanosecond of 60 GHz burst
   cost about 8 s. The wake bench now runs its search deck only until sleep falls (13.3 us,
   70 s at typ) and reads the wake from the standby operating point over 210 ns with 0.5 ns
   bursts (56 s); the top bench reads its gain from a 0.5 ns burst instead of 2 ns, and gives
   12.25 dB at typ as before. ``signoff run signoff/goolna.toml`` then took 693 s against 920 s,
   with the wake bench's runs 82 to 139 s, and the whole ``.ci/run`` on a clean clone with an
   empty HOME took 13.5 minutes (809 s, exit 0), of which the goolna configuration's faults took
   197 s, and 13.3 minutes (800 s, exit 0) after the benches' shared code moved into rf.py.

Time-outs on a slower host
   On a 2.0 GHz host, top at slow_cold took 197 s alone and rf at slow_cold 218 s (``signoff sim
   signoff/goolna.toml top --corner slow_cold --samples 0`` and the same for rf, extracted),
   against 77 s for top where the benches' minutes were set. In a clean-clone ``.ci/run`` there,
   fifteen rows had a run that outlasted its 4 or 6 minutes, so those rows gave no value and the
   faults series_coil_doubled and comparator_sense_reversed could catch nothing. The goolna
   configuration now sets ``patience = 3``, which triples every time-out. The clean-clone
   ``.ci/run`` with an empty HOME then took 22.8 minutes (1367 s, exit 0) on 8 cores, of which
   the goolna configuration's rows took 975 s and its four faults 324 s, with the same figures.

Mismatch of the core-to-replica ratio
-------------------------------------

The replica has the core's eight units and is cut off once the code is latched, which is
attempt 3 of the mismatch plan. bias_dac feeds the replica's Ru from vbias through a 200 um PMOS
switch (xrs) while done is low and holds the replica's feed at ground once done is high, so the
replica draws its 4 mA only during the search. Every unit's Ru is 160 kohm (10 and 150 kohm),
and the comparator trips at 197.8 iref. The figures of this section come from the schematic
unless they say otherwise.

Attempt 1 was separate unit instances, each with its own Ru (130 kohm) and Re (30 ohm), and four
replica units. Over the 20 fixed-seed samples at typ of the ``signoff run`` in ``.ci/run`` its
worst trimmed sample was 3.34 % on the schematic and 2.68 % on the extracted core, but wider
populations put samples past 5 % (Tail of the trimmed error, below).

.. list-table::
   :header-rows: 1

   * - Attempt
     - 1
     - 2
     - 3
   * - Replica units
     - 4
     - 5
     - 8, cut once done is high
   * - Ru
     - 130 kohm
     - 160 kohm
     - 160 kohm
   * - Ratio sigma, 1000 samples
     - 2.03 %
     - 1.72 %
     - 1.52 %
   * - Signed trimmed error over 60 samples, mean and standard deviation
     - -0.45 %, 2.14 %
     - -0.40 %, 1.92 %
     - -0.48 %, 1.54 %
   * - Mean plus three sigma
     - 6.86 %
     - 6.16 %
     - 5.11 %
   * - Least and greatest sample
     - -4.86 % and +3.86 %
     - -4.71 % and +3.63 %
     - -3.96 % and +3.01 %
   * - Power at typ
     - 10.46 mW
     - 11.23 mW
     - 7.35 mW
   * - Noise figure at 60 GHz, typ
     - 3.837 dB
     - 3.836 dB
     - 3.834 dB

The ratio sigmas come from the ratio bench (``signoff sim benches/budget.toml ratio --samples
1000 --seed 101``), for attempts 1 and 2 on a copy of it with their own replica. The populations
come from ``signoff sim signoff/goolna.toml top --corner typ --samples 60 --seed 3 --schematic``
read by ``benches/trim_spread.py``, and power and noise figure from ``signoff sim
signoff/goolna.toml rf top --samples 0 --schematic`` at typ. No sample of the three populations
lies beyond 5 %. Attempt 3 misses the aim of 5 % for mean plus three sigma by 0.11 % over its 60
samples of seed 3. A second population of 60 (``--seed 4``) gave a mean of -0.05 %, a standard
deviation of 1.48 %, 4.49 % for mean plus three sigma and a worst sample of -4.30 %. The 120
samples together give -0.26 %, 1.52 % and 4.83 %, and the budget below 4.8 %, so attempt 3 meets
the aim, with little to spare.

With attempt 3 the top and rf benches meet every row at the four corners (``signoff sim
signoff/goolna.toml rf top --schematic``). The trimmed error is +0.07, +0.58, +1.39 and -1.71 %
at typ, slow_cold, slow_hot and fast_cold, with codes 36, 39, 41 and 34. The worst of CI's 20
samples is 3.98 %, against 3.34 % for attempt 1 on the same seeds, and the untrimmed sigma over
them is 2.76 %.

Trim error budget
   The trimmed core current departs from 200 iref through the core-to-replica ratio, the
   comparator's offset and the rounding of the search. ``make budget`` measures each over its own
   40 fixed-seed mismatch samples at typ on the schematic.

   .. list-table::
      :header-rows: 1

      * - Contributor
        - Mean
        - Sigma
        - Sigma in the core current
      * - core-to-replica ratio, replica cut
        - +1.01 %
        - 1.69 %
        - 1.69 %
      * - comparator offset
        - -1.05 %
        - 0.28 %
        - 0.28 %
      * - DAC step at code 32
        - 1.223 % of the current
        - 0.002 %
        - 0.35 % (one step, uniform)
      * - half step
        - 0.500 of a step
        - 0.010 of a step
        - 0.01 %

   The ratio is read once the replica's feed is cut, so it holds the step of about 1.05 % that
   the core takes then (Attempt 3, below), and the comparator's trip at 197.8 iref shows as its
   mean offset. The search keeps the largest code not above target and then adds the half step,
   so the rounding is uniform over one step. The terms add to a sigma of 1.75 % about a mean of
   -0.05 %, so mean plus three sigma is 5.3 %. Over 1000 samples (seed 101) the ratio's sigma is
   1.52 %, which gives 4.8 %. With attempt 1 the same 40 samples gave a ratio sigma of 1.98 % and
   a total of 6.3 %. The comparator's share is 0.17 of the ratio's, under the third that the
   design aims at, and the ratio alone sets the tail. It comes from the kit's 10 % area sigma on
   every npn13G2, reduced by the units' degeneration.

Coils of the ratio bench
   The ratio bench kept the coils of the schematic's first match (Le of 51 pH), so the core's
   emitter coil had 1.92 ohm of series resistance against the 1.43 ohm that xrle copies. The
   ratio then read -0.12 % with a sigma of 1.98 %, and mean plus three sigma was 6.3 %. The bench
   now carries the circuit's coils, and the table above comes from that run (``make budget``,
   25 s).

   ``make mismatch60`` runs the whole circuit on the extracted core over 60 fixed-seed samples at
   typ (``signoff sim signoff/goolna.toml top --corner typ --samples 60``). On the first drawing, with
   attempt 1, it took 25.7 minutes on three cores beside other runs, and the signed trimmed error has a mean of -0.13 % and a standard
   deviation of 1.97 %, so mean plus three sigma is 6.0 %, as the budget foretold, and the 5 %
   aim is not met. The least and greatest samples are -4.43 % and +3.51 %, and none lies beyond
   5 %. In the worst sample the core sat 2.6 % low at code 32 and the search moved the code to
   30, so the replica read about 7 % off the core. The untrimmed sigma is 3.17 %.

   On the core drawn with attempt 3 (Drawn core, below) the same run took 23 minutes on three
   cores. The signed trimmed error has a mean of -0.25 % and a standard deviation of 1.57 %, so
   the mean's magnitude plus three sigma is 4.97 %, against 6.0 % for attempt 1 on the first
   drawing, and the 5 % aim is met by 0.03 %. The least and greatest samples are -3.80 % (sample
   3, code 36, untrimmed -9.79 %) and +3.16 %, against -4.43 % and +3.51 %, none lies beyond 5 %,
   and the untrimmed sigma is 2.99 %.

Tail of the trimmed error
   A held-out population of 60 samples at typ on the extracted core with attempt 1 had one
   sample at 7.31 %, 3.6 sigma out against the budget's 2.03 %. The ratio bench was run over
   1000 samples on the schematic (seed 101) and 1000 on the extracted core (seed 102), from a
   copy that also printed each HBT's drawn area and each resistor's value, and the ratio was
   fitted by least squares on every draw. The fit explains 99.4 % of the ratio's variance, and
   the eight Q1 and four Q1r area draws make nearly all of it. A Q1 unit drawn 10 % large moves
   the ratio by +0.42 %, a Q1r unit by -0.84 %.

   .. list-table::
      :header-rows: 1

      * - Draws
        - Share of the ratio's sigma
      * - Q1 area, eight units
        - 1.20 %
      * - Q1r area, four units
        - 1.65 % (schematic), 1.72 % (extracted)
      * - Ru of all units
        - 0.05 %
      * - Re of all units
        - 0.04 %
      * - replica's emitter resistor
        - 0.01 %
      * - Q2 and Q2r area
        - 0.01 %

   The rppd draws are small because each piece's local sigma falls with its area, about 0.2 %
   for the 120 kohm pieces and 0.8 % for the Re. The ratio had a sigma of 2.03 % on the
   schematic, with no sample beyond three sigma, and 2.19 % on the extracted core, with a skew
   of +0.27 and two samples beyond 3.5 sigma (8.70 % and 8.23 %). In each of the five largest
   samples all four Q1r draws lie low together, so the tail follows the replica's four draws
   taken together and not one device. A unit's current is convex in its area (a fit with squared
   terms gives +5.0 % per unit for each Q1r), which adds a skew of about +0.08. A sample at
   7.3 % among 60 is then 3.3 sigma of the extracted population and not outside it. The budget's
   40 samples had set the sigma about 10 % low.

   Each unit moves by only 0.33 of its area draw, a degeneration factor of 3.0 against the 4.5
   expected from gm (Re + Ru / beta). Raising every Ru by 1.5, 2 and 3 times took the ratio's
   sigma from 1.98 % to 1.71, 1.53 and 1.32 % (500 samples each), and Re at 1.5 times only to
   1.90 %. Ru is the stronger lever, but its base-current drop sets vbias.

DAC headroom bounds Ru
   The base-current drop Ib Ru is largest at slow_hot, where beta is lowest, so slow_hot and not
   slow_cold bounds Ru. With every Ru scaled, the least Vds margin of the DAC's sources at code 63
   was as follows (``dac`` bench, schematic).

   .. list-table::
      :header-rows: 1

      * - Long Ru piece
        - slow_cold
        - slow_hot
        - typ
      * - 120 kohm
        - 0.204 V
        - 0.090 V
        - 0.349 V
      * - 150 kohm
        - 0.168 V
        - 0.026 V
        - 0.321 V
      * - 180 kohm
        - 0.132 V
        - -0.025 V
        - 0.293 V
      * - 240 kohm
        - 0.065 V
        - -0.073 V
        - 0.238 V

   At slow_cold alone Ru could be doubled. Attempts 2 and 3 take 150 kohm, which keeps the
   sources in saturation at every code and corner. The off switches' Vsg at slow_hot rises from
   +0.11 to +0.17 V, and their leakage was not measured again.

Attempt 2
   Five replica units (5 times 0.5 mA, 3.75 mW) are as many as the 11.5 mW aim allows. The
   comparator's replica diode is 600 fingers against the copy's 30, and the replica's emitter
   resistor is 2.29 ohm (38 pH coil, 8 / 5). Power rose by 0.77 mW and the noise figure did not
   move. Mean plus three sigma was 6.16 % over 60 samples, short of the aim, so attempt 2 was
   not kept.

Attempt 3
   With the replica cut after the search its power no longer counts, so it has the core's eight
   units, and its emitter resistor equals the coil's 1.43 ohm. The comparator's diode is 950
   fingers against the copy's 30. Power fell by 3.1 mW to 7.35 mW at typ.

   When the replica is cut its eight base currents leave vbias, and Qd and the core take them, so
   the core rises by about 8 / beta (1.1 % at typ, 0.45 % at fast_cold, about 3 % at slow_hot).
   The ratio bench now cuts the replica's feed after reading it and prints this step as
   cut_step_pct, 1.05 % with a sigma of 0.03 % over 1000 samples. The comparator trips at
   197.8 iref, which centres the step at typ.

   The switch is 200 um wide so that the replica's base currents drop well under a millivolt
   across it. Off, its gate is at vdd_logic and its source at vbias, up to 0.02 V above at
   slow_hot, and it leaks about 0.8 uA into the pull-down, which lowers the half step that the
   dac bench reads from 0.51 to 0.37 of a step at slow_hot (0.16 % of the core current).

Cooling of the core when the replica is cut
   The simulator couples no heat between devices, so the cooling was estimated from a point
   source on a silicon half-space (148 W/m/K), which gives 0.185 K/mW at the units' 5.8 um pitch
   against the unit's own 11 K/mW. Each replica unit dissipates about 0.29 mW in Q1r and 0.21 mW
   in Q2r (6.21 um above). In the drawn row of 16 slots, ordered R R R CC R CC CC R CC R R R (Row
   order of the eight-unit replica, below), each core Q1 unit cools by 0.16 to 0.24 K when the
   replica is cut, 0.20 K on average, against 0.21 to 0.26 K in the order R CC RR CC RR CC RR CC R.
   At 3.4 % a kelvin at fixed Vbe and a degeneration factor of 3.3, the core falls by about
   0.21 %, which offsets part of the base-current step. Deep trench isolation only lowers the
   coupling, so this bounds it from above.

Cooling of the core, simulated
   ``make thermal`` swaps every core and replica unit for npn13G2_5t and couples their thermal
   nodes by 1/(2 pi k r) at the drawn slot positions, with k = 148 W/m/K (300 K / T)^1.3, on the
   schematic at typ and slow_hot. Each core Q1 cools by 0.15 K at typ when the replica is cut,
   close to the hand figure, but the core current moves through the coupling by only -0.005 % at
   typ and +0.057 % at slow_hot, against the hand estimate of -0.21 % and the 0.5 % at which a
   correction was due. The bias loop holds the core's current far less sensitive to its own
   temperature than 3.4 % a kelvin: 1 K of heat put into every Q1 moved it by 0.016 % at typ. The
   cause of that low sensitivity was not isolated, and no correction was made.

Thermal bench missing every unit
   The thermal bench's pattern for a unit's line expected the line to end after ``Nx=1``, so the
   lna_core units with a trailing comment were not swapped. It now allows a comment, and its test
   holds such a line.

Diode unit drawn apart from the core unit
   The first bias_dac drew Qd and its dump diode with Ru of 236 and 19.4 um and an Re of 6 by
   0.42 um, close to the core unit but not the same geometry. Qd, the dump diode, the core and the
   replica are now one unit (Ru of 295.04 and 19.415 um, Re of 6.66 by 0.5 um), so they stay alike
   in layout and over the resistor corners.

Drawn core
----------

lna_core is drawn by layout/lna_core.tcl in Magic and extracted by signoff for capacitance only.
Its figures below come from that extraction unless they say otherwise. The wiring is drawn so
that its resistance costs little, which an RC extraction outside CI shows (RC extraction, below).

Each Q1 collector abuts its Q2 emitter (two Q1 units under each core Q2 unit, one Q1r under each
Q2r), the eight replica units are interleaved with the core units in the order R R R CC R CC CC R
CC R R R at a 5.8 um pitch in one orientation, and both rows end in dummy units. The core's Ru
pieces end on the vbias line and the replica's on the replica_bias line beside it, at the top of
the Ru array. The core's area is 27,706 um2
(``signoff run signoff/lna_core.toml``). The extracted capacitance of the RF nodes, from the core
bench's netlist at typ in ``signoff sim signoff/goolna.toml core rf top -j 3 --samples 0 --out
build/c/run``, stands against the schematic's first estimates as follows.

.. list-table::
   :header-rows: 1

   * - Net
     - Estimate
     - Extracted, to vss
     - Extracted, in all
   * - base
     - 5 fF
     - 4.2 fF
     - 10.7 fF
   * - unit_base, each
     - none
     - 1.7 to 2.1 fF
     - 5.0 to 5.6 fF
   * - emitter
     - 5 fF
     - 12.9 fF
     - 27.6 fF
   * - middle
     - 3 fF
     - 5.4 fF
     - 12.8 fF
   * - collector
     - 5 fF
     - 3.2 fF
     - 6.2 fF
   * - tank
     - 3 fF
     - 4.2 fF
     - 6.5 fF
   * - cascode
     - 5 fF
     - 23.0 fF
     - 42.6 fF
   * - vbias
     - 10 fF
     - 2.0 fF
     - 5.7 fF
   * - replica_bias
     - none
     - 4.0 fF
     - 7.5 fF

Most of the emitter's capacitance comes from the eight Re pads and the emitter bus, and 1.6 fF of
it couples to the replica's bus. The middle node's comes from the bar that joins the four Q2
emitters and from its straps across the cascode bar, which take 3.2 fF. At about 0.022 dB of
noise figure a femtofarad, the middle node's 10 fF over its estimate costs about 0.2 dB. The
cascode node sits behind a 1.35 pF bypass, so its capacitance does no harm.

First floorplan too wide
   The first floorplan gave each pair of units its own strips of the 120 kohm Ru beside it, so
   the interleaved row was about 200 um wide. On the extracted netlist the core bench gave S21 of
   1.2 dB and S11 of -3.5 dB at typ and a noise figure of 8.28 dB at slow_hot, with 27 fF on the
   base, 30 fF on the emitter, 24 fF on the middle node and 23 fF on the collector
   (``signoff sim signoff/goolna.toml core``). The twelve units now stand at a 5.8 um pitch with
   each Re and 10 kohm Ru piece under its own unit, and the 120 kohm pieces form an array of their
   own beside the row, behind the 10 kohm pieces, where capacitance does no harm.

Folded resistor
   Magic's snake option for rppd extracted as a resistor shorted onto one end. Each 120 kohm
   piece is drawn as straight strips joined in series on Metal1, which netgen merges, so the LVS
   rule on bent resistors does not apply. The extra contacts add about 0.3 % to its resistance.

Supply capacitor drawn at 30 um
   The kit's cap_cmim generator clamps each side to 30 um unless its wmax and lmax are given. The
   40 um supply capacitor was drawn 30 um on a side, the via placed for 40 um missed its top
   plate, and LVS found that plate unconnected. The script now passes wmax and lmax equal to the
   side.

Dummy units and the operating point
   The rows of units were first closed by npn13G2 dummies with every pin on vss. At slow_hot
   their zero-current operating point sent ngspice into gmin stepping, and the extracted core
   bench did not finish in its minute. The dummies now keep every layer of the unit except the
   emitter window and its contacts, so they extract as no device.

Resistor body nodes
   Magic gives each rppd body a node that only capacitors reach, and each such node slowed the
   operating point, so one core run at slow_hot took 25 s against 1 s for the schematic. The
   simulation options now include ``rshunt=1e12``, which gives every node a path to ground, and
   the same run takes 4 s with the same figures to five digits.

Sparse factors of the extracted core
   The extracted core's coupling capacitors filled the sparse solver's LU factors to 23979
   entries against 1259 for the schematic, so the transient of the top bench ran ten times slower
   with the same number of time points (140 s against 14 s for the first 20 us at typ). The top
   deck, which the rf bench also uses for its calibration, runs on KLU, which took 23 s for the
   same stretch. The decks with .noise stay on the sparse solver, because KLU breaks .noise.

Input capacitor plates
   The eight 13 um Cu capacitors put about 2.25 fF each of plate capacitance on their unit_base
   nets, and about 1 fF each to the emitter strip beneath them. These nets sit at the transistor
   bases, so the input's real part at 60 GHz fell from 34 to 16 ohm, S11 rose to -5.5 dB and the
   noise figure at typ rose from 3.35 to 4.53 dB. Deleting the unit_base nets' extracted
   capacitors from a copy of the netlist brought S11 back to -10.9 dB and the noise figure to
   3.67 dB. The Cu capacitors are now 6.5 um on a side (64 fF, 5 ohm for all eight at 60 GHz) and
   stand in one row below the units, clear of the emitter strip. Each unit_base now has 1.4 to
   1.8 fF to vss and at most 0.25 fF to the emitter, and the base 4.6 fF to vss. In that row the
   plate edges and the fixed base wiring set what is left, so a shorter neck or a closer row
   changed it by less than 0.02 fF.

Input match on the extracted core
   With the smaller plates the core bench gave S11 of -7.5 dB at typ and -6.9 dB at fast_cold,
   because the input's real part at 60 GHz is still only about 23 ohm, and no pair of Lb and Le
   from 100 to 160 pH and 51 to 80 pH did better than -7.3 dB at every corner. A 40 fF cap_cmim
   (xcin) from rf_in to ground with Lb at 155 pH now steps the 50 ohm source down to it. Le fell
   from 51 to 38 pH for gain, and the replica's emitter resistor follows it (2.86 ohm). S11 is
   now -10.7 dB or better at every corner, at a cost of about 0.18 dB of noise figure at typ
   against the best noise match (``signoff sim signoff/goolna.toml core``, extracted).

Output network on the extracted core
   The extracted collector carries 3.75 fF to vss and 1.17 fF to the middle node, close to the
   schematic's 5 fF estimate. At slow_hot the first network (Ls 259.5 pH, Lp 177 pH) gave S21 of
   10.0 dB nominal but 7.8 dB with 5 fF more at the collector. Ls is now 215 pH, which centres the
   band at slow_hot, and the larger Cout that a lower loaded Q would need was tried with an ideal
   capacitor beside it in a copy of the bench and gained less than 0.1 dB. ``make sensitivity``
   gave 9.61, 10.50 and 9.45 dB at slow_hot with 5 fF less, none and 5 fF more at the
   collector (extracted).

Output network on the redrawn core
   The redrawn core gives about 0.5 dB less S21 at slow_hot than the first drawing, mostly
   through the unit bases' capacitance, and with Ls at 215 pH and Lp at 177 pH ``make
   sensitivity`` gave 9.37, 10.01 and 8.94 dB. A search over Ls from 205 to 220 pH and Lp from
   150 to 177 pH at slow_hot, taking the least of the three collector loads, put Ls at 210 pH and
   Lp at 155 pH, where the three give 9.12, 10.14 and 9.09 dB (``signoff sim
   signoff/goolna.toml core --corner slow_hot --at ls=205p,210p,215p,220p --at
   lp=150p,155p,160p,165p,170p,177p --at cextra=-5f,0,5f -j 3``). No pair gave more than 9.1 dB
   with 5 fF more or less, so this margin is thin.

Single cuts in the RF paths
   The first drawing joined its layers with single 0.4 um cuts of about 9 ohm each. Each Re pad
   reached the emitter strip through one via1 and one via2, and each Cu plate reached its base
   through one via2-via3-via4 stack, 38.9 ohm on unit_base1. On an RC extraction the core bench
   gave S21 of 9.46 dB at typ and 5.85 dB at slow_hot against 12.54 and 10.48 dB on the
   capacitance-only one, and a noise figure of 5.65 and 7.62 dB against 4.14 and 5.77 dB. Every
   pad, neck and strip end now carries a cut array as wide as its metal. Each Re pad is widened on
   Metal1 and carries a via1 array along its whole length (and a via2 array on the outer pad), the
   emitter bus is a 1.6 um Metal3 bar with the port in its middle, and each unit_base climbs to
   Metal5 through arrays of eight to twelve cuts a level and drops on a 0.6 um Metal5 neck to its
   plate. On the RC extraction each Cu plate now sees 5.8 ohm to its base and each Re pad 2.4 to
   3.9 ohm to the emitter port, and S21 and the noise figure lie within 0.14 dB of the
   capacitance-only figures at every corner (RC extraction, below).

Resistive cascode base
   The first drawing held the Q2 bases on a 0.24 um Metal1 line 66 um long, left the row through
   one via1-via2 and returned the bypass to vss through one four-level stack, so about 69 ohm sat
   between the Q2 bases and ground. On the RC extraction mu fell to 0.878 at fast_cold and stayed
   below 1 from 42 to 63.5 GHz. The bases now sit on a Metal1 bar 1.7 um wide under the whole
   row, and the bypass is split into three branches of 15 ohm and 0.45 pF. Two stand beside the
   row at its ends, fed from the bar's ends over Metal2 plates, and the third stands between the
   supply and output capacitors, fed by a 3 um riser from the middle of the bar. Every bypass
   capacitor's bottom plate sits on the vss grid, which is a bottom bus on every metal with a
   column at each end, and the supply capacitor reaches the left column on a Metal5 strap.

Cascode bar inductance
   With the bypass split only between the bar's ends, the middle Q2 units sat about 40 um of bar
   from either branch, about 30 pH by the estimate below. In a copy of the RC netlist at
   fast_cold, 25 pH in series with each Q2 base left a least mu of 1.010 from 5 to 110 GHz and
   30 pH took it to 0.990 at 74 GHz. The third branch in the middle brings every Q2 base within
   about 33 um of bar of one branch and 16 um of the other, and with it 10, 20 and 30 pH added to
   each Q2 base give a least mu of 1.105, 1.066 and 1.025 at fast_cold. In the eight-unit drawing
   every Q2 base lies within about 22 um of bar of both its nearest branches, and on its RC
   extraction at fast_cold the least mu from 5 to 110 GHz is 1.146 as drawn and 1.110, 1.070 and
   1.028 with 10, 20 and 30 pH added to each Q2 base (the core bench's RC netlist with the
   inductors added, swept from 0.1 to 300 GHz and read with benches/mu_wide.py).

Replica wired unlike the core
   The first drawing ran the replica's outer Re pads on Metal1 to a 0.4 um Metal1 line 64 um long
   with xrle at one end, while the core's units reached a Metal3 strip through via stacks. At a
   fixed 4 mA of core current the replica drew 1.81 mA on the RC extraction, 9.4 % short of its
   2 mA, so the trim landed 9.9 % off at typ and ran the code to 63 at fast_cold. Every replica
   unit now has a core unit's base plate and stack, emitter strap and inner pad array, and its
   outer pad's via1 array and tab run on Metal2 to a replica bus under the emitter bus, which
   trunks at both ends of the row take down to xrle. At a fixed 4 mA the replica draws 1.985 to 1.993 mA on the RC
   extraction and 1.996 to 2.009 mA on the capacitance-only one (core bench, four corners), so
   xrle keeps the 2.86 ohm that the emitter coil's resistance asks for.

Resistor pads joined at one point
   Magic's resistance extraction joins each resistor to its net at one point of its pad. xrle,
   first drawn as one resistor 69.85 um wide with a 1.8 um strip over its pad, was joined at one
   end through 0.87 ohm of pad, and the strip carried the trunks' current along the row to that
   point. The replica then drew 1.971 mA at typ on the RC extraction, and shorting that one
   resistor of the netlist alone gave 1.991 mA. xrle then became eight pieces of 8.73 um in parallel
   (1.977 mA), and the strip over their pads is 5.8 um tall on Metal3 and Metal4 (1.993 mA). A
   first strip that tall reached up to the Cu block and added 0.5 fF between each unit_base and
   the replica's bus, so xrle and its strip now sit below the Ru feeds.

Base stack beside the emitter strap
   The first base stack was 1.5 um wide and stood 0.34 um from the emitter strap on Metal2. It put
   0.85 fF between each unit_base and its unit_emitter, in parallel with the unit's Cbe, and
   deleting those capacitors from a copy of the netlist lowered the noise figure at typ by
   0.15 dB. The stack is now 0.86 um wide on the Ru side of its unit, the base's Metal1 narrows
   below the device's base strip, and the coupling is 0.38 fF (0.23 fF in the first drawing).

Replica bus under the Cu necks
   The replica bus was first drawn on Metal4, right under the Metal5 necks, and a third trunk to
   xrle passed through a gap in the Cu block under the base's TopMetal1 bar. Each unit_base then
   carried up to 0.6 fF to the replica's bus and the base 1.1 fF. The bus is now on Metal2, the
   trunks stand only at the row's ends, the Cu block sits 1.8 um below the bus, and the coupling
   is 0.43 fF at most. Together with the narrower base stacks, this raised S21 at slow_hot from
   9.95 to 10.09 dB and lowered the noise figure at typ from 4.39 to 4.31 dB (core bench).

Cascode bar under the middle node's straps
   A first bar 2.9 um tall ran under the Metal3 join of the Q2 emitters and carried 4.8 fF of the
   middle node's capacitance. The join now lies over the pair straps at the Q1 collectors, the bar
   is 1.7 um tall and reaches each Q2 base on a short tab, and the coupling is 3.2 fF.

Row order of the eight-unit replica
   The eight-unit replica was first drawn in the order R CC RR CC RR CC RR CC R, which spreads the
   core units over 14 slots. The emitter, middle node, collector and base then carried 31.0, 14.8,
   8.5 and 13.4 fF in all, the core bench gave S21 of 9.80 dB at slow_hot, and ``make
   sensitivity`` gave 9.61, 9.80 and 8.18 dB. No pair of Ls from 190 to 210 pH and Lp from 140 to
   170 pH held more than 8.63 dB with 5 fF more or less at the collector (``signoff sim
   signoff/goolna.toml core --corner slow_hot --at ls=190p,195p,200p,205p,210p --at
   lp=140p,147p,155p,163p,170p --at cextra=-5f,0,5f -j 3``). The row is now R R R CC R CC CC R
   CC R R R, whose core units span ten slots as in the four-unit drawing, and ``make
   sensitivity`` gives 9.04, 10.18 and 9.17 dB with Ls at 210 pH and Lp at 155 pH, so the coils
   stay. Both orders are symmetric about the middle of the row, so the core and the replica share
   one centroid.

Cu necks of a spread row
   With the Cu block at a uniform 8.3 um pitch in the middle of a wider row, the first core
   unit's neck jogged into the second unit's, and LVS found unit_base1 and unit_base2 as one net.
   Each plate now sits as close under its own unit as the plate pitch allows, spread out from
   the middle of the row.

Middle bypass riser off its pad
   The middle third of the bypass is placed from the supply capacitor's edge, and with the wider
   row the riser from the middle of the bar missed xrdamp3's pad, which LVS found open. The gap
   between the two large capacitors now widens until the branch sits over the middle of the bar.

Replica's emitter path with eight units
   With the replica's bus taken down to xrle by two 3 um Metal4 trunks, at a fixed 4 mA of core
   current the replica drew 3.930, 3.937, 3.966 and 3.884 mA at typ, slow_cold, slow_hot and
   fast_cold on the RC extraction (core bench), against 4.002 mA at typ on the capacitance-only
   one. Solving the extracted wire network alone at 0.5 mA a unit put the replica's Re pads
   about 3 mV above the core's, as if 0.75 ohm were added to xrle's 1.43 ohm, because the two
   trunks carried the whole 4 mA over about 27 um. Each trunk now fills the room between its tap
   column and the Cu block on Metal3 and Metal4, 3 um clear of the plates, and the trunks meet on
   a sheet that reaches from xrle's plate to 4.5 um below the Cu block. xrle keeps the coil's
   1.43 ohm (eight pieces of 17.46 um), and the replica draws 3.991, 3.985, 3.993 and 3.996 mA on
   the RC extraction and 4.002, 3.993, 3.998 and 4.017 mA on the capacitance-only one. A first
   sheet 1.8 um below the Cu block put 1.8 fF between the base and replica_common against
   0.6 fF, and cost 0.08 dB of S21 at typ on the RC extraction. xrle is wider than the row, so
   the two tap columns beside the dummy units start above its plate and reach the vss grid on
   Metal5.

Replica cut in the core bench
   With replica_bias held at ground in the core bench, as bias_dac holds it once the code is
   latched, the operating point at slow_hot did not converge within the bench's minute on the
   extracted core (a singular matrix at the Q1 substrate nodes), because HBTs at zero current
   stall it. The core bench now feeds replica_bias from its stand-in bias, as during the search,
   so ic_replica_ma reads the replica at the core's 4 mA. The rf and top benches keep the cut.

Line inductance
   Magic extracts no inductance, so the longer lines were estimated by hand with the partial
   self-inductance of a flat bar, L = 0.2 l (ln(2 l / (w + t)) + 0.5) nH with l in mm, which comes
   to 0.6 to 1 pH a um at these widths. A line that feeds units spread evenly along it counts with
   a third of its inductance.

   .. list-table::
      :header-rows: 1

      * - Line
        - Length
        - Estimate
        - In series with
      * - emitter bus, Metal3 1.6 um, port in the middle
        - 2 x 26 um
        - 3.2 pH
        - Le
      * - Re tabs and emitter straps, eight in parallel
        - 4.5 and 3 um
        - 0.4 pH
        - Le
      * - collector bar, Metal3 1 um, port in the middle
        - 2 x 23.5 um
        - 3.1 pH (14.6 pH from one end)
        - Ls
      * - Cu neck, Metal5 0.6 um, each unit
        - 15 um
        - 11.5 pH (1.4 pH for the eight)
        - Lb
      * - cascode bar, Metal1 1.7 um, to the nearest branches
        - 4 to 22 um
        - 2 to 8 pH at each Q2 base
        - the bypass

   The le of 38 pH in spice/goolna.sp and the benches stands for the whole emitter inductance, so
   the coil itself is 34 pH. In the same way Ls of 210 pH includes about 3 pH of collector bar, and
   Lb of 155 pH about 1.4 pH of necks. The collector port was moved from the end of its bar to
   the middle for this reason.

Noise figure after the redraw
   With today's coils the schematic gives 3.84 dB at typ (``signoff sim signoff/goolna.toml core
   --corner typ --schematic``), and deleting every extracted capacitor from a copy of the
   capacitance-only netlist gives 3.83 dB, so the drawing costs noise figure only through its
   capacitance. The aim of 3.8 dB at typ on both extractions was not reached. The attempts below
   ran the core bench on the capacitance-only extraction, and each row adds its change to the
   kept rows above it.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Noise figure at typ
        - S21 at typ and slow_hot
        - Kept
      * - redrawn core with cut arrays, 1.5 um base stacks and the replica's bus on Metal4
        - 4.55 dB
        - 11.66 dB, slow_hot not run
        - no, see Base stack beside the emitter strap
      * - base stacks moved off the emitter strap, 0.6 um necks, replica's bus on Metal2
        - 4.34 dB
        - 12.06 and 10.04 dB
        - yes
      * - a third trunk to xrle through a gap in the Cu block
        - 4.39 dB
        - 11.96 and 9.95 dB
        - no, see Replica bus under the Cu necks
      * - Cu plates turned over, so the bottom plates form the base node
        - 4.49 dB
        - 11.75 and 9.74 dB
        - no
      * - third trunk removed, base stacks 0.86 um wide, Cu block 1 um lower
        - 4.31 dB
        - 12.11 and 10.09 dB
        - yes
      * - emitter bus and replica's bus 1 um further apart
        - 4.31 dB
        - 12.15 and 10.12 dB
        - yes
      * - cascode bar narrowed under the middle node's straps
        - 4.28 dB
        - 12.15 and 10.14 dB
        - yes
      * - bypass split in three
        - 4.28 dB
        - 12.19 and 10.01 dB
        - yes, for stability
      * - Lb from 135 to 165 pH, Le from 32 to 38 pH and xcin from 29 to 52 fF
        - 4.28 to 4.46 dB
        - 11.8 to 12.8 dB at typ
        - no, the coils stay
      * - Ls 210 pH and Lp 155 pH (Output network on the redrawn core)
        - 4.28 dB
        - 12.06 and 10.14 dB
        - yes
      * - middle node split in four, one for each Q2 unit, without the Metal3 join
        - 4.22 dB
        - 12.12 and 10.02 dB
        - no, no Ls and Lp then held 9 dB at slow_hot with 5 fF either way (8.98 dB at best)

   Turning the Cu plates over moved about 1.7 fF of plate capacitance to the base node and 4.2 fF
   of coupling to the replica's bus, while each unit_base kept 2.1 fF to vss, so most of that
   capacitance is not the plate's. The input network search (``signoff sim signoff/goolna.toml
   core --corner typ,fast_cold,slow_hot --at lb=135p,145p,155p,165p --at le=32p,35p,38p --at
   cin_side=4.3u,5.1u,5.8u -j 3``) moved the noise figure by less than 0.03 dB wherever S11 stayed
   below -10 dB at every corner. Deleting one group of extracted capacitors at a time from the
   final capacitance-only netlist gives the following gains at typ, which bound what a further
   redraw could win.

   .. list-table::
      :header-rows: 1

      * - Capacitors deleted
        - Noise figure at typ
      * - none
        - 4.28 dB
      * - middle
        - 4.05 dB
      * - every unit_base
        - 4.09 dB
      * - every unit_emitter
        - 4.16 dB
      * - base
        - 4.19 dB
      * - emitter
        - 4.23 dB
      * - replica_common
        - 4.23 dB
      * - every one
        - 3.84 dB

   The middle node and the unit bases carry most of what is left. With the Cu plates turned
   either way each unit_base keeps about 2 fF to vss, so little of it is the plate's, and the
   middle node's 12.8 fF sit on the bar that joins the four Q2 emitters and on its straps.

RC extraction
   ``make rc`` writes copies of the configurations under build/rc with ``parasitics = "rc"`` on
   every drawn cell and triple patience, then runs core, rf and top at the four corners
   (``signoff sim build/rc/goolna.toml core rf top --samples 0 -j 3 --out build/rc/run``). The
   capacitance-only figures come from ``signoff sim signoff/goolna.toml core rf top -j 3 --samples
   0 --out build/c/run``. Both runs are extracted, with bias_dac, the comparator and the coils
   from their schematics, and every row of the specification is met in both. The trim error is
   signed here, positive where the trimmed core current lies above 200 iref.

   .. list-table::
      :header-rows: 1

      * - Figure
        - typ
        - slow_cold
        - slow_hot
        - fast_cold
      * - core S21, least from 57 to 64 GHz, RC
        - 12.10 dB
        - 11.48 dB
        - 10.05 dB
        - 13.02 dB
      * - the same, capacitance only
        - 12.02 dB
        - 11.52 dB
        - 10.18 dB
        - 12.88 dB
      * - core noise figure at 60 GHz, RC
        - 4.39 dB
        - 4.65 dB
        - 6.05 dB
        - 3.31 dB
      * - the same, capacitance only
        - 4.29 dB
        - 4.54 dB
        - 5.92 dB
        - 3.22 dB
      * - core mu, least from 1 to 110 GHz, RC
        - 1.041
        - 1.048
        - 1.048
        - 1.034
      * - the same, capacitance only
        - 1.040
        - 1.046
        - 1.046
        - 1.033
      * - trim error, RC
        - -0.39 %
        - +0.40 %
        - +1.63 %
        - -1.10 %
      * - the same, capacitance only
        - -0.03 %
        - +0.47 %
        - +1.28 %
        - -1.79 %
      * - code, RC and capacitance only
        - 37, 36
        - 40, 39
        - 42, 41
        - 37, 34
      * - top gain at 60 GHz, RC
        - 12.30 dB
        - 11.71 dB
        - 10.47 dB
        - 13.33 dB
      * - the same, capacitance only
        - 12.22 dB
        - 11.70 dB
        - 10.53 dB
        - 13.14 dB

   On the RC extraction the untrimmed error at code 32 is -7.6 to -11.7 %, 0.6 to 2.6 % lower
   than on the capacitance-only one, because the wiring adds to each unit's degeneration, and the
   search answers with codes one to three steps higher. S11 stays at -9.97 dB or below
   (fast_cold), so the stretch row of -10 dB is missed by 0.03 dB on the RC extraction only. The
   least mu from 5 to 110 GHz on the RC extraction is 1.146 at 70 GHz at fast_cold (Cascode bar
   inductance, above).

   ``make rc-spread`` runs top at typ over 20 fixed-seed mismatch samples on the RC extraction
   (``signoff sim build/rc/goolna.toml top --corner typ --samples 20 -j 3 --out build/rc/spread``,
   read with benches/trim_spread.py, 17 minutes on three cores). The signed trimmed error has a
   mean of +0.61 % and a standard deviation of 1.30 %, the least and greatest samples are -2.98 %
   and +3.18 % (sample 15, code 39), no sample lies beyond 5 %, and the untrimmed sigma is
   2.75 %. The same 20 samples on the capacitance-only extraction (``signoff sim
   signoff/goolna.toml top --corner typ --samples 20 -j 3 --out build/c/spread``) give a mean of
   +0.07 %, a standard deviation of 1.46 %, a worst sample of -3.80 % (sample 3, code 36) and an
   untrimmed sigma of 2.79 %. The mean's magnitude plus three sigma is 4.5 % on the RC
   extraction and 4.4 % on the capacitance-only one, against 6.7 and 6.8 % for the four-unit
   drawing on the same seeds.

Stability from 0.1 to 300 GHz
   ``make mu-wide`` runs the core bench with its S-parameter sweep widened to 600 points from
   0.1 to 300 GHz at every corner, on the capacitance-only extraction of the core drawn with the
   eight-unit replica. mu stays above 1 over the whole sweep. Its least value sits at the lowest
   frequency, where the input DC blocks take abs(S11) towards 1, and it falls slowly above
   110 GHz.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Least, 0.1 to 300 GHz
        - Least, 5 to 110 GHz
        - At 300 GHz
      * - typ
        - 1.0005 at 0.1 GHz
        - 1.175 at 110 GHz
        - 1.0075
      * - slow_cold
        - 1.0006 at 0.1 GHz
        - 1.197 at 110 GHz
        - 1.0079
      * - slow_hot
        - 1.0006 at 0.1 GHz
        - 1.214 at 110 GHz
        - 1.0082
      * - fast_cold
        - 1.0004 at 0.1 GHz
        - 1.147 at 110 GHz
        - 1.0069

Divider foot and clamps drawn
   xrd2's lower pad leaves the vss column for a metal2 line 1.43 um wide, through a via1 array, to
   the divider pin at the left edge. The two clamps sit in the strip above the cascode row, the
   core's right of the row's centre and the replica's its mirror image on the left, each reaching
   its middle node on a metal2 riser between two cascode units, so the replica still draws the
   core's current (4.0016 mA at typ on the extraction). The middle node carries 14.0 fF in all,
   against 12.8 fF before, and the core bench's noise figure at typ rose from 4.285 to 4.345 dB
   (``signoff run signoff/lna_core.toml``). The area stays 27,706 um2.

Clamp tap in the RC extraction
   The RC extraction splits the middle net into the node that the HBTs use and the clamp's tap,
   42 ohm apart, and places all 14 fF of the node's capacitance on the tap. Shorting that one
   resistor gives 4.45 dB at typ in place of 4.50 dB (``make rc``), and moving the middle label to
   the tap gives 4.47 dB. The label was left where it was.

Bar plate beside the dummy units
   The metal2 plate from each end of the cascode bar to its damping resistor ended 0.235 um below
   the metal2 of the dummy unit above it, over a run of 1.85 um. Rule M2.e asks 0.24 um there,
   because both lines are wider than 0.39 um. signoff's drc passed the core, because the kit's
   deck takes every pair of lines as shielded in the wide-line space rules. The plate now ends
   10 nm lower, 0.245 um from the dummy's metal2, and ``make wide-space`` finds no violation of
   M1.e, M1.f, Mn.e or Mn.f on the drawn core. In the capacitance-only extraction (``signoff
   extract signoff/lna_core.toml lna_core``) the cascode net falls from 43.06 to 43.00 fF in all,
   and base, emitter, middle, collector, tank, vbias and replica_bias move by less than 0.01 fF.
   The sign-off figures and those of ``make rc`` on 2026-12-24 are those of the results table
   before the change, to the digits it gives.

Model
-----

model/goolna_model.sv takes every parameter from the model bench's own runs at the same corner,
on the extracted core: S21 and the noise figure at 60 GHz at the latched code and at code 32
before the latch, the core current at both, and a Rapp curve fitted to short bursts at twelve
input levels from -40 to -4 dBm. ``signoff run signoff/goolna.toml`` gave at typ a model gain of
12.260 dB against 12.221 dB for the 60 GHz burst through the whole self-calibrated circuit, so
model.gain_error_db is 0.039 dB (0.042 dB on the first drawing). The bench fits the bias model's
comparator offset so that the model's search latches the circuit's code (36 at typ). The two codes therefore agree by
construction, and that agreement checks nothing.

Rows beyond the gain
   The model bench first judged the gain alone, so a model whose noise voltage was 100 times too
   large, whose phase was held at 0 or whose 1 dB point sat 20 dB low still passed it. Three rows
   of the project's own now hold the model at typ beside the specification's gain row, each
   within a bound chosen here.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Model
        - Reference
        - Bound
        - At typ
      * - model.phase_error_deg
        - phase of the trimmed window at -40 dBm
        - phase of the 60 GHz burst through the self-calibrated circuit, projected on the carrier
          over the window of the top bench's gain
        - 5 degrees
        - 2.65 (-21.60 against -24.25)
      * - model.nf_error_db
        - noise figure from the model's own output samples beyond its coherent gain
        - the circuit's noise figure at the latched code, from .noise
        - 0.3 dB
        - 0.022 (4.164 against 4.141 dB)
      * - model.compression_error_db
        - gain drop from -40 dBm at the swept level nearest the fitted 1 dB point (-12 dBm)
        - the drop of the circuit's bursts at the same levels
        - 0.3 dB
        - 0.087 (0.746 against 0.659 dB)

   The figures come from ``signoff sim signoff/goolna.toml model --corner typ``, model against the
   extracted core, which took 2.6 minutes. Each change below, made in a copy of the project and
   run through the same command, failed its row and left the other rows met.

   .. list-table::
      :header-rows: 1

      * - Change in the copy
        - Row that failed
      * - noise voltage times 100 in model/goolna_model.sv
        - model.nf_error_db 37.8 dB
      * - phase held at 0 in model/goolna_model.sv
        - model.phase_error_deg 24.3 degrees
      * - 1 dB point 20 dB lower in model/goolna_model.sv
        - model.compression_error_db 17.3 dB
      * - phase given to the model as 0 by benches/model.py
        - model.phase_error_deg 24.3 degrees
      * - noise figure given to the model 20 dB high by benches/model.py
        - model.nf_error_db 20.0 dB
      * - 1 dB point given to the model 20 dB low by benches/model.py
        - model.compression_error_db 17.3 dB

   The burst reads 2.6 degrees behind the S21 of the same code, which sets the model's phase.
   The cause was not traced.

Gain between the two codes
   The model first took the bias model's nominal DAC step. Its current at the latched code was
   then not the one that the top bench measured, so the gain interpolated between the two codes
   landed 0.2 degrees off at the latched code, and at fast_cold the model's search latched code 36
   where the circuit latched 35. The bench now fits the DAC step through the two measured
   currents (code 32 before power-good, the latched code after it) and puts the comparator's
   threshold halfway between the latched code and the next one up. The model then latches the
   circuit's code at typ and fast_cold and settles on the latched S21.

Power sweep
   ``make power-sweep`` runs the model bench at typ with the input stepped by 1 dB from -40 dBm
   (``signoff sim build/power_sweep/goolna.toml model --corner typ --at power_step_db=1``) and
   writes build/power_sweep/sweep.txt up to the first level past the fitted 1 dB point.
   On the first drawing it took 4.5 minutes on one core and gave an input 1 dB point of
   -11.16 dBm. On the core drawn with the cut replica the gain stays within 0.01 dB of 12.17 dB
   from -40 to -25 dBm, falls by 0.09 dB at -16 dBm and by 0.30 dB at -13 dBm, and the fitted
   input 1 dB point is -10.71 dBm (smoothness 2.07, 0.039 dB rms), where the output is about
   +1 dBm. The model bench's own twelve levels give -10.75 dBm.
   The sweep's 37 bursts outlast the bench's 4-minute time-out, so the target runs a copy of the
   configuration with ``patience = 3``.

Sweep reads below S21
   Each level is a fresh 1.3 ns burst from the operating point, read from 0.8 to 1.3 ns. The tone
   is projected from ngspice's own time points, so the step is capped at 0.5 ps. At -40 dBm the
   sweep read 12.645 dB against 12.738 dB of S21 at 60 GHz at the same code on the first drawing,
   and reads 12.171 dB against 12.258 dB on the redrawn core. About 0.03 dB of the
   difference comes from the step cap, and the rest was not traced. The fit's shape does not
   depend on it, because the model takes its small-signal gain from S21.

Series coil doubled
   The planted fault doubles Ls. Run once on a patched copy (``signoff sim signoff/goolna.toml
   model --corner typ``), it moved the model's gain from 12.739 to 13.010 dB and its input 1 dB
   point from -11.2 to -19.0 dBm, while the reference burst moved only from 12.697 to 12.680 dB.
   gain_error_db rose from 0.04 to 0.33 dB, within the row's 0.7 dB, so the fault is caught by
   spec:s21, which fell to 6.59 dB at slow_hot in the fault run of ``signoff run
   signoff/goolna.toml``. Under the fault the
   sweep read 0.55 dB below S21 at -40 dBm, against 0.09 dB without it. A detuned tank that has not
   rung up within the 0.8 ns before the window may explain it. This was not checked.

The model holds no AM-PM, and no kept run measures the circuit's phase against input power. The
slow corners were not run through the model bench except once at slow_hot with
an earlier version of the bench (gain_error_db 0.085 dB).

Search testbench and flow
-------------------------

tests/logic/sar_ctrl_tb.sv runs sar_ctrl against model/goolna_bias.sv in 40 cases drawn from seed 1,
with the untrimmed error within 25 %, the DAC step error within 5 % and the comparator offset
within 2 %. Each case runs a first search, 40 cycles of cmp toggling after done, a pgood drop after
the latch and one mid-search. ``signoff run signoff/goolna.toml`` gave logic.failures 0 (codes 15 to
57, each latched within 58 to 59 cycles) and logic.unknown_outputs 0 from the reset test
(tests/logic/sar_ctrl_reset_tb.sv). The planted fault that decides the bits from the LSB up
failed 228 checks in 114 of the 120 latches. The routed sar_ctrl has 39.15 ns of setup slack and
0.115 ns of hold slack over the kit's slow and fast cell corners with a 5 % derate, and no
violation left by the router. The flow took 52 s in that run.

Standby and a late iref in the testbench
   sar_ctrl holds a search while standby or a low iref_ok is synchronised, and restarts it with
   the full settle wait, which is 40 cycles instead of 8 once iref_ok has been low, and code 32 at
   its end (after iref, at once).
   Every case of tests/logic/sar_ctrl_tb.sv adds four standbys after the latch, a standby raised
   in each of the 8 cycles of one bit's window, a pgood drop in standby, iref late by 2 to 150
   cycles and iref lost in the search. The bias model is off in sleep and comes back 150 ns after
   sleep falls (WAKE_NS, about three times the measured wake after sleep falls), and without iref
   it reads cmp high until 2 us after iref returns. No decision used a cmp sampled in those windows, and every disturbed
   search latched its case's undisturbed code. Copies of sar_ctrl with the search resumed on
   waking, or with no extra wait after iref returns, failed 1313 and 560 checks. The planted fault
   that clears the code in standby failed 421 checks.

Bias model down at time zero
   A delayed continuous assignment started the bias model's current at zero for 2 us after time
   zero, so the first search latched wrong codes whenever the iref settling time exceeded its
   start. The model now takes its inputs at time zero as held from before.

Fault patch broken by re-indentation
   Nesting the search under the standby and iref branch re-indented it, and the bit-order fault
   patch no longer applied. The hold and restart now follow the case statement and override it.

iref arriving just after pgood
   If iref_ok rises before the first clock edge after pgood, iref is taken as present at pgood and
   the normal wait of 8 cycles applies. pgood means that iref has settled, so only an iref_ok
   still low at that edge starts the long wait.

Half step at the top code
   The testbench first took the step from the currents of the latched code and the next one. At
   code 63 that looks up code 64, which the 6-bit bias model reads as code 0. The half step is now
   the current that done adds at the latched code, read from a second copy of the bias model
   without its settling delay.

Reset test after the clock edge
   The reset test first read the outputs one clock after pgood fell, so a search with a
   synchronous reset passed it, although pgood is an asynchronous input. It now reads every
   output 3 ns after each fall of pgood, before the next clock edge, and again just after that
   edge. A copy of sar_ctrl with both of its always_ff blocks reset on the clock alone gave
   logic.unknown_outputs 20 and logic.failures 1 (``signoff sim signoff/goolna.toml logic`` on the
   copy), where the earlier reset test counted no unknown output.

Hold at the fast corner
   The worst hold path is the cmp synchroniser's second stage at the fast corner, 0.115 ns, with a
   hold margin of 0.1 ns given to the flow's repair. No buffer was inserted, so nothing sits
   between the synchroniser's two stages.

Crossings
---------

``make crossings`` runs the comparator, dac, core and top benches once at six corners that the
specification's ranges allow but CI does not run, from a copy of the limits in build/crossings
with those corners added: slow transistors at -10 C with vdd at 1.575 V (cross_slow_cold), fast
transistors at 85 C with vdd at 1.425 V (cross_fast_hot), both with vdd_logic at 1.08 V,
typical transistors with slow passives (res and cap wcs, hbt bcs) and with fast ones (the
reverse), slow transistors and HBTs at 85 C and 1.425 V with fast passives
(cross_slow_hot_fast_passives, vdd_logic at 1.08 V), and fast transistors and HBTs at -10 C and
1.575 V with slow passives (cross_fast_cold_slow_passives, vdd_logic at 1.32 V). It was run on
the circuit with standby, on the capacitance-only extraction of lna_core. Every row was met at
every crossing, and no log holds an error.

.. list-table::
   :header-rows: 1

   * - Figure
     - cross_slow_cold
     - cross_fast_hot
     - cross_slow_passives
     - cross_fast_passives
     - cross_slow_hot_fast_passives
     - cross_fast_cold_slow_passives
   * - core S21, least from 57 to 64 GHz
     - 11.63 dB
     - 12.09 dB
     - 12.71 dB
     - 10.99 dB
     - 10.04 dB
     - 13.07 dB
   * - core S11, greatest from 59 to 63 GHz
     - -12.23 dB
     - -11.23 dB
     - -11.36 dB
     - -11.53 dB
     - -11.51 dB
     - -10.89 dB
   * - core noise figure at 60 GHz
     - 4.52 dB
     - 4.42 dB
     - 3.73 dB
     - 5.08 dB
     - 5.99 dB
     - 3.28 dB
   * - core mu, least from 1 to 110 GHz
     - 1.040
     - 1.040
     - 1.046
     - 1.033
     - 1.033
     - 1.046
   * - Vce of Q2r (core bench, replica fed)
     - 0.423 V
     - 0.316 V
     - 0.368 V
     - 0.393 V
     - 0.345 V
     - 0.400 V
   * - top gain at 60 GHz
     - 11.79 dB
     - 12.35 dB
     - 13.03 dB
     - 11.20 dB
     - 10.37 dB
     - 13.40 dB
   * - trimmed error, code
     - 0.06 %, 39
     - 1.24 %, 37
     - 0.61 %, 38
     - 0.03 %, 39
     - 1.03 %, 42
     - 0.86 %, 36
   * - power
     - 7.69 mW
     - 6.87 mW
     - 7.26 mW
     - 7.34 mW
     - 7.01 mW
     - 7.66 mW
   * - comparator offset
     - -1.22 %
     - -1.27 %
     - -1.17 %
     - -1.17 %
     - -1.19 %
     - -1.19 %
   * - comparator inverter input, vdd_logic at 1.08 V
     - 0.770 V
     - 0.852 V
     - 0.841 V
     - 0.841 V
     - 0.855 V
     - 0.835 V
   * - dac half step, least Vds margin
     - 0.473, 0.339 V
     - 0.491, 0.327 V
     - 0.495, 0.396 V
     - 0.457, 0.241 V
     - 0.413, 0.105 V
     - 0.497, 0.477 V
   * - dac off-switch Vsg, greatest
     - +0.042 V
     - -0.129 V
     - -0.223 V
     - -0.068 V
     - +0.093 V
     - -0.337 V
   * - Vce of Qd, greatest
     - 0.833 V
     - 0.693 V
     - 0.726 V
     - 0.871 V
     - 0.918 V
     - 0.747 V

The comparator's offset of about -1.2 % is its trip near 197.8 iref, set below 200 iref for the
core's step when the replica's feed is cut. The off switch of the DAC sees +0.042 V at
cross_slow_cold and +0.093 V at cross_slow_hot_fast_passives, as it does at the slow corners of
CI (Bias DAC, Off switch above zero Vsg), and the DAC's steps stay within 0.06 of an lsb of each
other. The slow-hot crossing with fast passives is the lowest in S21 (10.04 dB) and the highest
in noise figure (5.99 dB), close to slow_hot in CI (10.18 and 5.99 dB on the whole circuit's rf
bench).

Off states and standby
----------------------

sar_ctrl registers standby into sleep, and the analog takes sleep alone, as it takes code and done.
In standby bias_dac opens xnr's drain (xns), so pref rises to vdd and every source of the DAC turns
off, and it opens the cascode divider's foot (xds), so the cascode base rises to vdd. The
comparator opens xm2, xma and xmb at their drains and holds q low, so cmp reads high. iref's own
diode stays live, so nref keeps its voltage and the wake need not recharge its 2,600 um2 of gate.
vbias then rests on the sources' leakage against Qd, 0.48 to 0.63 V, so the core carries under
1 uA. Each middle node has a clamp, a long diode-connected nmos behind 4 kohm, which holds it near
0.9 V whenever its stack carries no collector current (in standby, without iref, and in the
replica once it is cut). Unless they say otherwise, the figures of this section come from
``signoff run signoff/goolna.toml`` in ``.ci/run`` on the capacitance-only extraction of lna_core,
with bias_dac and the comparator from their schematics.

Standby power
   The wake bench's operating point with sleep held high gives 1.24 uW at typ, 0.60 uW at
   slow_cold, 1.16 uW at slow_hot and 1.93 uW at fast_cold, all but 3 nW from vdd. Of the 0.83 uA
   at typ the two clamps draw 0.66 uA (schematic operating point), and 0.45 uA flows in Lp, the
   core's share of the clamps' current with its leakage. vbias drains through Qd on leakage
   alone: 3 us into standby an earlier wake bench still read 8.8 to 12.7 uW. The aim of 1 uW is
   missed at three corners.

Wake
   The gain at 60 GHz is within 0.5 dB of its settled value 148.8 ns (fast_cold) to 158.7 ns
   (slow_cold) after standby falls at the slowest clock phase, against 200 ns and the aim of
   50 ns (doc/goolna_wake.png). Two parts make it. sar_ctrl's synchroniser takes 101.3 ns, two
   clock cycles less the 1 ns by which standby misses the first edge, plus the logic's and the
   bridge's delay; sleep cannot fall sooner than the second edge while both stages stand, so the
   aim of 50 ns is out of reach at this clock. The analog part takes 47.5 to 57.4 ns from a
   standby at its operating point, where vbias has drained to 0.48 to 0.63 V. For the first
   30 ns no source conducts: xnr's 50 uA must pull pref about 0.4 V down from vdd across the
   1,400 um2 of gate of the sources. The gain then rises within 20 ns, as vbias and the unit
   bases charge through Ru (160 kohm on about 100 fF). It overshoots by about 0.2 dB near
   100 ns and comes back over microseconds (earlier wake benches, which read it 10 us later), a
   tail whose cause was not isolated. Stopping iref in standby was not simulated. It would add the charge
   of nref, about 1 us from 20 uA.

Off states
   The states bench takes the searching state, the cut replica, standby and iref at zero from one
   transient and from each state's operating point, at fast_cold and slow_hot. The greatest Vce of
   any HBT is 0.944 V (Q1r in standby at slow_hot). The greatest voltage across drain, gate and
   source, or from gate to bulk, of any sg13_lv device is 1.32 V at fast_cold, the logic rail
   across an inverter, and 1.19 V at slow_hot (xpk without iref). Before the change the cut
   replica's Q1r held 1.10 to 1.17 V. The bench prints the source and drain junctions to the bulk
   apart, because the divider's foot rises to vdd in standby and xdk's drain then sits 1.575 V
   above the grounded substrate at fast_cold, a reverse-biased junction that no row bounds.

Off states at 85 C and 1.575 V
   No corner of CI or of ``make crossings`` runs the hot end with the high supply. An operating
   point there (scratch corners with slow and with fast models, ``ops`` deck) puts the cut
   replica's Q1r at 1.05 to 1.06 V while the amplifier runs, and the middle nodes at 0.99 to
   1.09 V in standby. A middle node sits at the cascode base less Q2's Vbe at the clamp's
   current, and at 85 C Vbe falls to about 0.55 V at a microamp. Clamps 13 times stronger (0.5 by
   10 um) brought the running Q1r to 0.98 to 0.99 V but left standby at 1.02 V and drew 10.5 uW
   in standby at typ, over the 10 uW row, so the clamps stay at 0.15 by 40 um. Holding the
   replica's cascode base apart from the core's, low once it is cut, would remove the running
   case and was not drawn. The states bench at a constructed worst case for the replica's feed
   switch (fast MOS, slow passives and HBTs, 85 C, vdd at 1.575 V and vdd_logic at 1.08 V, a
   scratch corner) read 1.04 V across the cut Q1r, 1.07 V in standby, and 1.39 V across xpk
   with iref at zero, where x sits on the clamp and gc rises towards the replica
   node. These are misses of the specification's rules at a point that no corner runs.

iref late, and standby in the search
   With iref switched on 5 us after pgood the search waits for iref_ok and 40 cycles more, and
   latches code 38 at typ after 206 cycles, as without the delay, with the same trimmed error
   (0.41 %). A standby of 2 us raised 1.5 us after pgood restarts the search, which latches code 38
   after 129 cycles. iref_ok rises where one finger of the iref diode (iref / 8) outweighs a long
   pmos, at 30 % of iref at typ and 18 to 44 % over the four corners (a dc sweep of iref).

iref detector at the fast corner
   With the pmos 10 um long, iref_ok rose only at 90 % of iref at fast_cold, too close to the
   working current to be sure of. At 20 um it rises at 44 % there.

Replica feed switch at slow_hot
   xrs's gate sits at vdd_logic, 1.08 V, below vbias at slow_hot, so it leaks into the cut
   replica's feed: 45.7 nA at code 43 in the states bench, 0.008 % of Qd's current, against
   0.2 pA at fast_cold. At the constructed worst case above it reaches 2.07 uA, about 0.4 % of
   Qd's current. The pull-down xrp holds the replica's bases at ground, so the current only
   lowers Qd's share and the core's current with it, by that fraction once the replica is cut,
   where the trim cannot see it. A second switch in series would cut the leakage by the stack
   effect at twice the on resistance, and was not drawn.

Clamps first sized for their current
   The first clamps were 0.5 by 10 um nmos diodes. They drew 3.4 uA each in standby, 11 uW at typ
   against the 10 uW row. At 0.15 by 40 um they draw 0.32 uA each, and the middle nodes rise from
   0.84 to 0.89 V at typ.

Clamps on the middle node
   The clamps' gates on the middle nodes themselves raised the core bench's noise figure from
   3.84 to 4.72 dB at typ and from 5.39 to 6.52 dB at slow_hot on the schematic, and to 8.02 dB at
   slow_hot on the first drawing, over the 7.5 dB row. The middle node's capacitance had grown
   from 12.8 to 30.1 fF. Each clamp now hangs from its node through 4 kohm of rppd (0.5 by 8 um),
   which costs about 2 mV of clamp voltage, and the drawn node carries 14.0 fF.

nmos generator at 0.15 um
   At w = 0.15 um the kit's Magic generator drew source and drain pads that fail DRC (metal2 too
   small, metal1 too close to the gate). layout/lna_core.tcl draws the clamps with ``viasrc 0
   viadrn 0`` and joins gate and drain with its own metal1.

Qd above 1 V
   The states bench read 1.07 V (searching) and 1.12 V (cut) across Qd at slow_hot, whose
   collector sat on vbias, 0.4 V of Ru's drop above its base. xrqdc (about 410 ohm) now takes
   Qd's collector down by 0.2 V at 0.5 mA, and xrqxc does the same to the dump diode, so the dump
   node still tracks vbias. The dac bench's greatest Vce of Qd at slow_hot fell from 1.21 to
   0.94 V.

Comparator in standby
   With xm2 open, x drifted down on leakage while sp and gc rose towards vdd, and xpk saw 1.42 V
   from gate to drain in the first microseconds of standby at fast_cold. xxh now holds x at nref
   in standby, where the clamp xpx stays off.

Trip moved by the standby switch
   xs2 in series with xm2 lowered xm2's drain voltage at the trip and moved the comparator bench's
   trip at slow_hot from -1.13 % to -1.86 %. xs1 puts the same drop in series with xm1 (a sixth
   of xs2's width at the ratio of the two), and the trip is -1.19 %. The bench's spread between its
   rising and falling trips grew from 0.23 % to 0.58 % with the standby devices and did not
   change with xs2's width, xbs, xak and xas or xxh taken out one at a time. Its cause was not
   isolated.

Tail of the trim after the standby change
   ``make mismatch60`` (60 samples at typ on the capacitance-only extraction) gave a mean of
   -0.24 %, a sigma of 1.72 % and 5.41 % for mean plus three sigma, against 4.97 % before the
   change, with the worst sample at -4.68 % and none beyond 5 %. The same command with ``--seed
   4`` gave -0.38 %, 1.51 % and 4.91 % (4.49 % before), and the 120 samples together -0.31 %,
   1.62 % and 5.15 %, so the aim of 5 % is missed by 0.15 %. The standby change adds devices to
   the netlist, which may change the mismatch values drawn for the others under the same seed, and
   two populations of 60 cannot tell that apart from a change of the sigma itself. The cause was
   not isolated. The 20
   samples of CI give 3.93 % at worst against the 5 % row.

Operating point of the wake bench
   The first wake bench found its code by bisection on operating points of goolna_analog. One of
   them failed at typ through gmin and source stepping alike, and after a nodeset on vbias and pref
   another failed at slow_hot in the clean-clone CI run. The search deck of the wake bench now
   runs the whole circuit from the supply ramp, as the top bench does, and the search latches the
   code. The operating point of goolna_analog at that code with sleep high has converged at every
   corner.

The wake read from sleep, after a short standby
   The wake row counts from the fall of standby, but the wake bench read its bursts from the fall
   of sleep, two to three clock cycles later, and after 3 us of standby, when vbias had not yet
   drained (37.1 to 41.1 ns in the clean-clone CI runs). Read from standby, with sleep falling at
   sar_ctrl's third edge as it then did, the wake would have been up to 150 ns longer. sleep now
   falls at the second edge after standby falls (it still rises at the third, after the search
   has stopped), and the logic testbench fails any sleep still high at that edge, which the
   earlier sar_ctrl did 287 times (Icarus, tests/logic/sar_ctrl_tb.sv against the earlier
   rtl/sar_ctrl.sv). The bench counts
   from the fall of standby at the slowest phase, from a standby at its operating point: 148.8 to
   158.7 ns. The flow on the changed sar_ctrl leaves 38.93 ns of setup and 0.117 ns of hold slack
   and no violation, and the logic testbench and the reset test find nothing
   (``signoff run signoff/goolna.toml``).

Bursts from an operating point
   A burst read straight after an operating point gave 12.08 dB at typ, 0.21 dB below the ac gain
   at the same point (12.29 dB), while bursts read later in the same transient came out near
   12.25 dB. The cause is the step that the default trtol of 7 lets Gear's method take on a
   60 GHz tone from rest. With trtol=1 the first burst reads 12.26 dB, with trtol=3 12.19 dB, and
   with the step held to 0.5 ps 12.22 dB (scratch decks at typ). The wake deck runs with
   trtol=1, so its settled burst and the wake's bursts are read alike.

Measurement
-----------

Resistor temperature in ngspice
   ngspice 45 adds the nominal temperature to a resistor's instance ``temp``,
   so ``temp=16.85`` put the noise source at 317 K in a test deck. The rf bench
   sets the source resistor's ``dtemp`` from the corner's temperature instead.
   The first attenuator tests ran at 16.85 C with ``dtemp = 0``, where a wrong
   sign or a missing ``dtemp`` changes nothing. tests/test_rf.py now also builds
   the rf bench's own small-signal deck around a matched 7 dB attenuator at
   -10 C and at 85 C and holds S21 and the noise figure to the loss within
   0.01 and 0.02 dB. The noise figure code measures the source's temperature
   from its share of the output noise and refuses one that is not 290 K, which
   the same test shows by setting the source's ``dtemp`` to zero at 85 C.

Attenuator stand-in without a bias
   The stand-in first drew a fixed 4 mA through its supply coil, whatever the code bits, done and
   iref, so the deck's wiring of the latched code was never tested. It now sinks iref and draws
   200 iref (48 + code + done / 2) / (48 + 37.5), the bias DAC's law trimmed at code 37. The tests
   hold that current to 4 mA within 1e-6, run the stand-in at other codes for the printed error
   and for the 5 % guard in both signs, share one reference between the two copies, and pass
   codes 101 and -27, whose low six bits are 37, which only the code's range check refuses.
   Reversed code bits failed eight tests, done tied low nine and a dropped range check two.

Untested picks
   Which S-parameter is the gain, which band pick is a worst case, the Vce
   worst and the source temperature were first chosen inside benches/rf.py,
   and a swap of any of them passed every test. They now live in
   measure/amplifier.py, which the rf bench and the core bench's post script
   both call, and each has a test with unequal values in both orders. Twenty
   such swaps (S12 for S21, least for greatest, the sign of ``dtemp`` and
   others) were each planted in a copy of the code, and each made at least one
   test of ``make test`` fail. Band edges and the side that mu is taken from
   were not among them. Moving the pass band's low edge from 57 to 58 GHz, the
   match band's from 59 to 60 GHz or the stability band's high edge from 110
   to 80 GHz, or taking mu from the output side, passed every test, because
   each fixture put its extreme at one edge only and every direct mu case had
   S11 equal to S22.

Band edges and the output-side mu
   The band tests now put each band's extreme on each of its edges in turn,
   with a worse point just outside, and one case holds mu of an amplifier with
   S11 unlike S22 to a value worked by hand. Planted one at a time in a copy of
   the code, each of the four changes above now fails at least two tests of
   tests/test_rf.py, and so do the pass band's edges moved to 56 and to 63 GHz,
   the match band's high edge moved to 62 GHz, the stability band's low edge
   moved to 2 GHz and mu taken from the output side at its call in
   measure/amplifier.py. A dropped conjugate in mu fails one test.
