Design notes
============

Each note gives a failure met during the design, its cause and the fix. Figures
name the run that made them. Every figure here comes from the schematic unless
it says otherwise.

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
   at slow_hot and code 63, about 0.002 of a step. This stays open until Ru is
   settled, since a lower vbias needs a smaller Ru.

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

Measurement
-----------

Resistor temperature in ngspice
   ngspice 45 adds the nominal temperature to a resistor's instance ``temp``,
   so ``temp=16.85`` put the noise source at 317 K in a test deck. The rf bench
   sets the source resistor with ``dtemp`` from the corner's temperature
   instead, and the attenuator tests in tests/test_rf.py hold the result to the
   attenuator's loss within 0.02 dB.
