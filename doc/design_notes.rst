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
   so Q2 and Q2r draw 23 uA of base current there. The divider carries 268 uA at slow_hot, 11.6 times
   that.

Output network and the planted fault
   With the coils found by a search over the worst-corner S21 at an S11 near -11.5 dB (Lb 100 pH,
   Le 51 pH, Ls 259.5 pH, Lp 177 pH), halving or doubling Lp or Cout left S21 at 10.6 dB or more at
   every corner in the ``core`` bench, so spec:s21 would not catch such a slip. Doubling Ls gives
   3.5 dB at slow_hot and 7.6 dB at typical in the same bench, so the planted output-match fault
   doubles Ls. It gave 7.58 dB in the rf bench at typ.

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
   lower vbias needs a smaller Ru, which would weaken the mismatch degeneration.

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
   iref now trips with that node at nref. The offset is now -0.10 to +0.22 %
   over the corners (``comparator`` bench).

Search and top bench
--------------------

Unsubstituted path in d_cosim
   Passing ``$ROOT/...`` to ngspice unchanged left Icarus without a file, and the run spun with no
   error printed. signoff substitutes ``$ROOT`` in a deck and its includes, and the rf bench does the
   same in the decks it writes.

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
   run within 0.001 dB.

Two copies sharing one reference
   The first rf bench gave both its S-parameter copy and its noise copy of goolna_analog the same
   iref node, so each comparator took 10 uA and each core ran at 2.09 mA. S21 read 1.8 dB low at
   typ. Each copy now has its own reference source, and the bench fails when the two copies' core
   currents differ by more than 1 %.

Run time
   One top run at slow_cold took 56 s of CPU (``signoff sim signoff/goolna.toml top --corner
   slow_cold --samples 0``). One rf run, which repeats top's calibration, took about 37 s of wall
   time at typ. The whole ``.ci/run`` on a clean clone took 3.6 minutes of wall time on 8 cores.

Mismatch of the core-to-replica ratio
-------------------------------------

Attempt 1 of the mismatch plan: separate unit instances, each with its own Ru (130 kohm) and Re
(30 ohm), so gm Re is 0.58 and gm Ru / beta is 2.9 at typ, a degeneration factor of about 4.5.
Over the 20 fixed-seed samples at typ of the ``signoff run`` in ``.ci/run``, the untrimmed error at
code 32 had a sigma of 3.77 %, and the trimmed error had a mean magnitude of 1.34 %, a standard
deviation of 1.09 % and a worst sample of 3.34 %, against 5 %. The row trim_mismatch is met with
this attempt, so attempts 2 and 3 were not made. The margin is 1.7 % on one sample, so the core's
layout must keep the interleaving of the plan.

Diode unit drawn apart from the core unit
   The first bias_dac drew Qd and its dump diode with Ru of 236 and 19.4 um and an Re of 6 by
   0.42 um, close to the core unit but not the same geometry. Qd, the dump diode, the core and the
   replica are now one unit (Ru of 236.03 and 19.415 um, Re of 6.66 by 0.5 um), so they stay alike
   in layout and over the resistor corners.

Measurement
-----------

Resistor temperature in ngspice
   ngspice 45 adds the nominal temperature to a resistor's instance ``temp``,
   so ``temp=16.85`` put the noise source at 317 K in a test deck. The rf bench
   sets the source resistor with ``dtemp`` from the corner's temperature
   instead, and the attenuator tests in tests/test_rf.py hold the result to the
   attenuator's loss within 0.02 dB.
