Goolna datasheet
================

Goolna is a 60 GHz low-noise amplifier for the front of a wearable receiver, built on IHP
SG13G2. A single npn13G2 cascode is matched for noise and input power at once, and its bias is
trimmed at start-up so that the core runs at the current density of minimum noise over process,
supply and temperature.

Design
------

The input device Q1 is made of eight npn13G2 units (emitter 0.07 by 0.9 um) at 0.5 mA each, which
puts the optimum source resistance near 50 ohm. The cascode device Q2 has four units at 1 mA each.
Every Q1 unit has its own coupling capacitor Cu, base resistor Ru and emitter ballast Re, so the
area mismatch of one unit is degenerated. The emitter coil Le sets the real part of the input
impedance, the base coil Lb cancels its reactance, and a 40 fF capacitor from rf_in to ground steps
the 50 ohm source down to the input. A series coil Ls, a shunt coil Lp to vdd and a series
capacitor Cout set the gain into a 50 ohm load. They do not match the output to 50 ohm. An rppd
divider with a damped bypass holds the cascode base, so that each HBT stays below 1 V of
collector-emitter voltage.

The bias loop sets the core collector current to 200 times the outside reference iref, which is
4 mA at 20 uA. A replica of the cascode with the core's eight units is interleaved with the core
units. bias_dac sinks a current into the diode HBT Qd, whose base voltage feeds the core and, while
the search runs, the replica through the units' own Ru. Once the code is latched, bias_dac cuts
the replica's feed, so the replica draws no power while the amplifier runs. That current is a copy of iref scaled by a 6-bit PMOS
DAC, from 60 % of its mid-scale value at code 0 to 139 % at code 63 in steps of 1.25 %. The
comparator weighs a thirty-second of the replica's collector current against iref, and sar_ctrl
searches for the code. The comparator trips at 197.8 iref, because the core's current steps up by
about 8 / beta when the replica's base currents leave vbias at the cut. A half-step DAC cell is turned on with done, so the search rounds instead
of truncating.

.. list-table:: Blocks
   :header-rows: 1

   * - Block
     - Contents
     - Simulated from
   * - lna_core
     - eight input and four cascode units, eight replica units, every Cu, Ru and Re, the cascode
       divider and its bypass, Cout and the supply capacitor
     - extracted layout (capacitance only)
   * - coils Lb, Le, Ls, Lp
     - lumped coil, Q of 10 at 60 GHz, outside the drawn core
     - schematic
   * - input capacitor
     - 40 fF cap_cmim from rf_in to vss
     - schematic
   * - bias_dac
     - iref copy, 6-bit PMOS current-steering DAC with half-step cell, diode HBT Qd, the
       replica's feed switch
     - schematic
   * - comparator
     - replica and iref mirrors, pass device, threshold stage, output inverter
     - schematic
   * - sar_ctrl
     - successive-approximation search in SystemVerilog
     - RTL, co-simulated in Icarus through d_cosim

The whole circuit is simulated with lna_core from its extracted netlist and the other blocks as
listed. In the tables below such a figure is marked extracted. A figure marked schematic comes
from the schematic of every block, and one marked model from the SystemVerilog model. A figure
marked routed comes from the routed sar_ctrl with its wiring extracted by OpenRCX.

Operation
---------

With pgood low, sar_ctrl holds code 32 and done low, and the core runs at its untrimmed current.
When pgood rises, the search waits 2 cycles in the synchroniser and 8 cycles for the bias to
settle, and then tries each of the six bits from the MSB down for 8 cycles. It latches the code
and raises done, which turns on the half-step cell and cuts the replica's feed. The code then
holds until pgood falls. The latch
takes 58.3 cycles of the 20 MHz clock (2.9 us) at every corner.

The cut of the replica's feed at done disturbs the bias. In the first microsecond after done the
core current dips well below its trimmed value, and gain and noise figure are not guaranteed. The
figures of the electrical characteristics apply from 10 us after done, where the benches read them.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Function
   * - rf_in
     - input
     - RF
     - 50 ohm input, AC-coupled
   * - rf_out
     - output
     - RF
     - drives a 50 ohm load, AC-coupled
   * - vdd
     - supply
     - 1.5 V (1.425 to 1.575 V)
     - RF stage and bias
   * - vdd_logic
     - supply
     - 1.2 V (1.08 to 1.32 V)
     - comparator, DAC switch drivers, logic
   * - vss
     - ground
     -
     - one ground for both rails
   * - iref
     - input
     - analog
     - 20 uA reference current, sunk into an NMOS diode
   * - clk
     - input
     - logic
     - 20 MHz
   * - pgood
     - input
     - logic
     - high once both rails and iref have settled, asynchronous, a fall resets the search
   * - standby
     - input
     - logic, vdd_logic
     - acts only while pgood is high. High turns every current of the RF stage and the bias from
       vdd and vdd_logic off and keeps the code and done, and low returns the amplifier at the
       kept code. While pgood is low, sleep stays low whatever standby is, and the core runs at
       code 32
   * - code[5:0]
     - output
     - logic
     - trim code
   * - done
     - output
     - logic
     - high once the code is latched

Conditions
----------

Every figure is simulated in ngspice at the four corners below, with the kit's models, unless its
row names fewer. The worst corner in the tables is the worst of these four.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - HBT, resistors, capacitors
     - vdd
     - vdd_logic
     - Temperature
   * - typ
     - tt
     - typical
     - 1.5 V
     - 1.2 V
     - 27 C
   * - slow_cold
     - ss
     - wcs
     - 1.425 V
     - 1.08 V
     - -10 C
   * - slow_hot
     - ss
     - wcs
     - 1.425 V
     - 1.08 V
     - 85 C
   * - fast_cold
     - ff
     - bcs
     - 1.575 V
     - 1.32 V
     - -10 C

The mismatch rows draw 20 fixed-seed samples at typ. The kit draws the area of every npn13G2
instance with a sigma of 10 % and the length of every MOS instance with a sigma of 2 nm.

Electrical characteristics
--------------------------

Unless its row says otherwise, every figure below comes from ``signoff run signoff/goolna.toml`` on
2026-12-23, the run that ``.ci/run`` makes, with the bias trimmed by the co-simulated search.
The rf bench repeats the calibration of the top bench and then runs .op, .sp from 1 to 110 GHz and
.noise at the latched code. The top bench ramps the supplies, raises pgood, and sends a 60 GHz
burst through the whole circuit between 50 ohm terminations.

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 16 10 18

   * - Figure
     - Limit
     - Typical
     - Worst corner
     - Source
     - Bench
   * - S21, least from 57 to 64 GHz
     - at least 9 dB
     - 12.06 dB
     - 10.18 dB (slow_hot)
     - extracted
     - rf
   * - S11, greatest from 59 to 63 GHz
     - at most -7 dB
     - -11.72 dB
     - -10.03 dB (fast_cold)
     - extracted
     - rf
   * - noise figure at 60 GHz, from .noise
     - at most 7.5 dB
     - 4.35 dB
     - 5.99 dB (slow_hot)
     - extracted
     - rf
   * - mu, least from 1 to 110 GHz
     - above 1
     - 1.040
     - 1.033 (fast_cold)
     - extracted
     - rf
   * - Vce, greatest of every HBT in lna_core, replica included, with the code latched
     - under 1 V
     - 0.889 V
     - 0.916 V (slow_hot)
     - extracted
     - rf
   * - gain at 60 GHz of the whole circuit
     - at least 9 dB
     - 12.25 dB
     - 10.53 dB (slow_hot)
     - extracted
     - top
   * - total power from both rails after calibration
     - at most 13 mW, typ only
     - 7.30 mW
     -
     - extracted
     - top
   * - trimmed core current error, magnitude
     - at most 5 %
     - 0.41 %
     - 1.53 % (fast_cold)
     - extracted
     - top
   * - trimmed core current error, 20 mismatch samples at typ
     - at most 5 %, every sample
     -
     - 3.93 % (worst sample)
     - extracted
     - top
   * - untrimmed core current error at code 32, signed
     - reported
     - -8.7 %
     - -12.7 % (slow_hot)
     - extracted
     - top
   * - untrimmed error, sigma over 20 mismatch samples at typ
     - reported
     - 3.07 %
     -
     - extracted
     - top
   * - latch time after pgood rises
     - at most 80 cycles
     - 58.3 cycles
     - 58.3 cycles
     - extracted
     - top
   * - stretch: S11, greatest from 59 to 63 GHz
     - at most -10 dB
     - -11.72 dB
     - -10.03 dB (fast_cold)
     - extracted
     - rf
   * - stretch: noise figure at 60 GHz, typ only
     - at most 6 dB
     - 4.35 dB
     -
     - extracted
     - rf
   * - core noise figure at 60 GHz
     - at most 7.5 dB
     - 4.34 dB
     - 6.00 dB (slow_hot)
     - extracted
     - core, ``signoff run signoff/lna_core.toml``
   * - input 1 dB compression point at 60 GHz, latched code, typ only
     - reported
     - -10.8 dBm
     -
     - extracted
     - model
   * - model gain at 60 GHz against the transistors, magnitude of the difference, typ only
     - at most 0.7 dB
     - 0.042 dB
     -
     - model
     - model
   * - model phase at 60 GHz against the burst through the whole circuit, magnitude of the
       difference, typ only (the project's own row)
     - at most 5 degrees
     - 2.75 degrees
     -
     - model
     - model
   * - model noise figure from its own output noise against the circuit's, magnitude of the
       difference, typ only (the project's own row)
     - at most 0.3 dB
     - 0.017 dB
     -
     - model
     - model
   * - model compression near its 1 dB point against the circuit's bursts, magnitude of the
       difference, typ only (the project's own row)
     - at most 0.3 dB
     - 0.002 dB
     -
     - model
     - model
   * - failed checks of the self-checking logic testbench around the model
     - 0
     - 0
     -
     - model
     - logic
   * - unknown or floating output bits 3 ns after each fall of pgood and after the next clock
       edge, Icarus
     - 0
     - 0
     -
     - model
     - logic
   * - worst setup slack of the routed sar_ctrl, slow and fast corners, 5 % derate
     - at least 0 ns
     -
     - 38.93 ns
     - routed
     - flow
   * - worst hold slack of the routed sar_ctrl, slow and fast corners, 5 % derate
     - at least 0 ns
     -
     - 0.117 ns (fast)
     - routed
     - flow
   * - violations left by the router in sar_ctrl
     - 0
     - 0
     -
     - routed
     - flow

The compression point comes from the model bench's short bursts at the latched code on the
extracted core. The model row compares the model's gain at 60 GHz with a -40 dBm burst through
the whole self-calibrated circuit (model 12.293 dB, circuit 12.251 dB). The logic rows run the RTL
of sar_ctrl against the model of the analog part, and the flow rows time the routed sar_ctrl,
with its wiring extracted by OpenRCX, at the kit's slow and fast cell corners, which do not follow
the analog corners above.

The drawn core costs 0.48 dB of noise figure at typ against the schematic's 3.87 dB with the same
coils (``signoff sim signoff/goolna.toml core --corner typ --schematic``), mostly through the
capacitance of the middle node and of the unit bases.

Wire resistance
---------------

Sign-off extracts lna_core for capacitance only. ``make rc`` runs the core, rf and top benches
at the four corners on the same layout extracted with its wire resistance, as a design run
outside CI. Its figures stand beside those of the sign-off run below, and are marked RC.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Typical, RC
     - Worst corner
     - Worst corner, RC
   * - S21, least from 57 to 64 GHz
     - 12.06 dB
     - 12.10 dB
     - 10.18 dB (slow_hot)
     - 9.91 dB (slow_hot)
   * - noise figure at 60 GHz
     - 4.35 dB
     - 4.51 dB
     - 5.99 dB (slow_hot)
     - 6.19 dB (slow_hot)
   * - S11, greatest from 59 to 63 GHz
     - -11.72 dB
     - -11.79 dB
     - -10.03 dB (fast_cold)
     - -10.01 dB (fast_cold)
   * - mu, least from 1 to 110 GHz
     - 1.040
     - 1.040
     - 1.033 (fast_cold)
     - 1.034 (fast_cold)
   * - Vce, greatest of every HBT in lna_core, replica included, with the code latched
     - 0.889 V
     - 0.885 V
     - 0.916 V (slow_hot)
     - 0.912 V (slow_hot)
   * - gain at 60 GHz of the whole circuit
     - 12.25 dB
     - 12.28 dB
     - 10.53 dB (slow_hot)
     - 10.36 dB (slow_hot)
   * - total power after calibration
     - 7.30 mW
     - 7.27 mW
     -
     -
   * - trimmed core current error, magnitude
     - 0.41 %
     - 0.80 %
     - 1.53 % (fast_cold)
     - 1.81 % (slow_hot)
   * - trimmed core current error, 20 mismatch samples at typ
     -
     -
     - 3.93 % (worst sample)
     - 3.18 % (worst sample)

On the RC extraction S11 at fast_cold meets the stretch target of -10 dB by 0.01 dB. Every row that
the RC run judges is met.

Start-up and pgood
------------------

pgood must stay low until both rails and iref have been settled for 20 us. The bias runs at code
32 from the supply ramp, so the HBTs warm up at about their working current before the search.
In the kit's model each unit heats itself through 11.35 K/mW and 0.43 pJ/K, a time constant of
about 5 ns, so the 20 us cover that warming many times over and the search sees the current that
the core will keep. The top bench raises pgood exactly 20 us after the rails settle, and reads the
trimmed error and the power at least 10 us after done rises. With iref switched on only 5 us after
pgood rises, the top bench latches the same code at typ, and the trimmed error is 0.41 % against
a limit of 5 % (a row of the project's own).

The kit's model has no slower thermal path through the substrate and the package. No bench shows
how far the die warms after the search, nor whether 20 us is enough for that warming.

A falling pgood resets the search at once and asynchronously. The code returns to 32, done falls
the half-step cell turns off and the replica's feed is restored, so the core sits at its
untrimmed current (-8.7 % at typ and -12.7 % at the worst corner). The search starts again when
pgood rises and steps the code through its trials for 2.9 us before it latches. Gain, noise
figure and match are not guaranteed from the fall of pgood until 10 us after done rises again, so
pgood must not toggle while the receiver is receiving.
After a supply dip, pgood must again stay low until the rails and iref have been settled for
20 us.

Standby
-------

standby acts only while pgood is high. While standby is high, sar_ctrl holds its registered
output sleep high, which turns off every current of the RF stage and the bias from vdd and
vdd_logic. The code and done are kept. When standby falls, the amplifier returns at the kept code
without a new search. A standby that rises during a search restarts the search once it falls. A
falling pgood resets the search, and while pgood is low sar_ctrl holds sleep low whatever standby
is. The core then runs at code 32 with the replica fed, so a receiver held in standby through
start-up or a supply dip draws its full current.

In standby bias_dac opens its copy of iref, so every source of the DAC turns off, and opens the
foot of the cascode divider. The comparator opens its copies of iref. iref must keep flowing in
standby, into its own diode, which keeps nref at its voltage. The benches hold iref at 20 uA
throughout. Stopping iref in standby is not supported: the wake would then recharge nref and pref
from iref, about 1 us by estimate, and no bench runs it. The logic keeps its clock, and its power
is not in the figures below.

The standby powers below are those of the standby operating point. The pins approach them only
slowly, as vbias drains through Qd on leakage, and draw several times more in the first
microseconds of a standby.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow_cold
     - slow_hot
     - fast_cold
     - Limit
   * - Standby power from vdd (uW)
     - 1.24
     - 0.60
     - 1.15
     - 1.93
     - reported
   * - Standby power from vdd_logic (nW)
     - 1.0
     - 0.08
     - 0.9
     - 2.9
     - reported
   * - Total standby power (uW)
     - 1.24
     - 0.60
     - 1.16
     - 1.93
     - at most 10 at typ
   * - Wake from the fall of standby, gain within 0.5 dB of its settled value (ns)
     - 153.7
     - 158.7
     - 156.7
     - 148.8
     - at most 200
   * - of which sar_ctrl's synchroniser, to the fall of sleep (ns)
     - 101.3
     - 101.3
     - 101.3
     - 101.3
     - reported
   * - of which the analog, from the fall of sleep (ns)
     - 52.4
     - 57.4
     - 55.4
     - 47.5
     - reported

sleep rises at the third clock edge after standby rises, a cycle after the search has stopped, and
falls at the second edge after standby falls. The wake bench first runs the whole circuit from the
supply ramp: the search latches its code, and standby is raised for 1 us and falls 1 ns after a
clock edge, the slowest phase, so the synchroniser takes nearly two whole cycles. That run gives
the code and the time from the fall of standby to the fall of sleep. A second deck holds
goolna_analog at that code in standby at its operating point, which a standby of any length
approaches, gives the standby power there, and lets sleep fall as sar_ctrl's output bridge drives
it. The gain at 60 GHz is read from 0.5 ns bursts of -40 dBm after the fall of sleep, against a
burst from the operating point with sleep low, the value that any read 10 us or more later
approaches. The figures come from ``signoff run signoff/goolna.toml`` on the capacitance-only
extraction of lna_core. No pin power of the search's logic is included.

.. figure:: goolna_wake.png

   Gain at 60 GHz after standby falls, from its settled value, at the four corners, extracted
   lna_core, wake bench (``signoff run signoff/goolna.toml``). The orange line is the limit. Made
   by doc/plots.py (``make plots``).

A standby during a search restarts it once standby falls, with the full settle wait before the
first decision, so no bit is decided on a cmp sampled within the wake. With standby raised for
2 us, 1.5 us after pgood, the top bench latches the same code at typ after 129 cycles, and the
trimmed error is 0.41 %. After done, standby only turns the amplifier off and on, and the code and
done are kept. The gain at 60 GHz is within 0.5 dB of its settled value from 200 ns after standby
falls, at every corner (the wake row). A standby shorter than the bench's takes less: after 1 us of
standby the analog part took 34.6 ns at typ against 52.4 ns from the operating point
(``signoff sim signoff/goolna.toml wake --corner typ``, an earlier version of the bench). Noise
figure and match are not measured during the wake.

The off states are each held in a transient and at their operating point by the states bench,
at fast_cold and slow_hot: the search, the running amplifier with the replica cut, standby, and
iref at zero. The greatest Vce of any HBT is 0.944 V, and the greatest voltage between drain,
gate and source, or from gate to bulk, of any sg13_lv device is 1.32 V. In standby the foot of
the cascode divider rises to vdd, so the drain of the nmos that opens it sits up to 1.575 V above
the substrate, a reverse-biased junction.

Calibration error budget
------------------------

The trimmed core current departs from 200 iref through the core-to-replica ratio, the
comparator's offset and the rounding of the search. ``make budget`` measures each contributor over
its own 40 fixed-seed mismatch samples at typ, on the schematic (``signoff sim benches/budget.toml
ratio offset step --samples 40 -j 3``).

.. list-table::
   :header-rows: 1

   * - Contributor
     - Mean
     - Sigma
     - Sigma in the core current
   * - core-to-replica ratio, read after the replica's feed is cut
     - +1.01 %
     - 1.69 %
     - 1.69 %
   * - comparator offset, with its trip at 197.8 iref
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

The ratio holds the step of about 1.05 % that the core takes when the replica's feed is cut, and
the comparator's trip below 200 iref offsets it. The terms add to a sigma of 1.75 % about a mean
of -0.05 %, so mean plus three sigma is 5.3 %. Over 1000 samples of the ratio bench alone
(seed 101) the ratio's sigma is 1.52 %, which gives 4.8 %. ``make mismatch60`` runs the whole
circuit on the extracted core over 60 fixed-seed samples at typ (``signoff sim
signoff/goolna.toml top --corner typ --samples 60``). On the circuit with standby the signed
trimmed error has a mean of -0.24 % and a sigma of 1.72 %, so mean plus three sigma is 5.41 %,
and the least and greatest samples are -4.68 % and +4.16 %. A second population of 60 (``--seed
4``) gives -0.38 %, 1.51 % and 4.91 %, and the 120 together give -0.31 %, 1.62 % and 5.15 %. The
aim of 5 % for mean plus three sigma is therefore missed by 0.15 % over the 120, though no sample
lies beyond 5 %. Before the standby change the same two populations gave 4.97 % and 4.49 %. The
core-to-replica ratio sets the tail, through the kit's 10 % area sigma on every npn13G2.

The kit's model couples no heat between devices, so no sign-off figure holds the core's cooling
when the replica's feed is cut. ``make thermal``, a design run outside CI on the schematic, couples
the thermal nodes of every core and replica unit through the mutual resistances of a point source
on a silicon half-space at the drawn positions. The cut moves the core current through this
coupling by -0.005 % at typ and +0.057 % at slow_hot, against the hand estimate of -0.21 % in
the design notes (Cooling of the core when the replica is cut).

Area
----

The area of lna_core is 27,706 um2 (``signoff run signoff/lna_core.toml``, drawn layout). It is
reported and not bound by any limit. The coils, the input capacitor, bias_dac, the comparator and
sar_ctrl are not drawn, so the area of the whole circuit is not known.

.. figure:: lna_core.png
   :width: 100 %

   The drawn lna_core, from the GDS that layout/lna_core.tcl writes in Magic. Picture made by
   layout/picture.py (``make layout-picture``) in KLayout.

The eight replica units are interleaved with the core units in the order R R R CC R CC CC R CC R
R R at a 5.8 um pitch in one orientation, symmetric about the middle of the row, and both rows
end in dummy units. Each Q1 collector abuts its Q2 emitter. The eight Cu capacitors stand in a
row below the units, and the 150 kohm Ru pieces form an array of their own beside the row. The
cascode bias is bypassed by three damped branches along a wide cascode bar, and vss is a grid.

Plots
-----

The plots are made by doc/plots.py through ``make plots``, which reads the tables that a run leaves
and measures them with the same code as the benches. The script refuses a run whose curves do not
give the figures that the run judged. Each PNG carries its generator and its source in its text
chunks. The rf and top runs named below gave every figure of the rf and top rows in the table of
electrical characteristics to the digits shown there.

.. figure:: goolna_s21.png

   S21 from 1 to 110 GHz at the four corners, extracted lna_core, rf bench (``signoff run
   signoff/goolna.toml``). The orange line is the limit from 57 to 64 GHz. Made by doc/plots.py
   (``make plots``).

.. figure:: goolna_s11.png

   S11 from 1 to 110 GHz at the four corners, extracted lna_core, rf bench (``signoff run
   signoff/goolna.toml``). The orange line is the limit from 59 to 63 GHz. Made by doc/plots.py
   (``make plots``).

.. figure:: goolna_noise.png

   Noise figure from 55 to 65 GHz at the four corners, from .noise on the extracted lna_core, rf
   bench (``signoff run signoff/goolna.toml``). The limit applies at 60 GHz. Made by doc/plots.py
   (``make plots``).

.. figure:: goolna_mu.png

   mu from 1 to 110 GHz at the four corners, extracted lna_core, rf bench (``signoff run
   signoff/goolna.toml``). Its least value lies at the lowest frequency, where the input DC blocks
   take abs(S11) towards 1. Made by doc/plots.py (``make plots``).

.. figure:: goolna_trim.png

   Magnitude of the trimmed core current error at the four corners (row trim) and over the 20
   mismatch samples at typ (row trim_mismatch), extracted lna_core, top bench (``signoff run
   signoff/goolna.toml``). Made by doc/plots.py (``make plots``).

.. figure:: goolna_gain.png

   Gain at 60 GHz against input power at typ on the latched code, extracted lna_core, from the
   model bench's burst sweep in 1 dB steps (``make power-sweep``). Made by doc/plots.py (``make
   plots``).

Model
-----

model/goolna_model.sv stands for the whole amplifier, its bias trim included, in the receiver's
simulations. Its input and output are complex envelopes about the 60 GHz carrier, in peak volts
across 50 ohm, so a port's power is abs(v)^2 / 100 W. Every output sample applies, in order:
noise added at the input with a power of k T0 B (F - 1), where T0 is 290 K and B is 1 / STEP_NS,
drawn by $dist_normal from SEED; a Rapp AM-AM curve with its input 1 dB point at P1DB_DBM and its
smoothness SMOOTHNESS; and the gain and phase of S21 at the carrier. The model instantiates
rtl/sar_ctrl.sv against model/goolna_bias.sv, a behavioural core current that moves with the
code, so the output sits at the untrimmed gain until done rises and again after a pgood drop. Gain,
phase and noise factor are interpolated in core current between the two measured codes. While
sleep is high, and for WAKE_NS after it falls, the output is zero and carries no noise. The code
and done are kept, and the gain then returns at once to its value from before the standby.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk, pgood, standby
     - input
     - as on the circuit
   * - in_i, in_q
     - input, real
     - input envelope, V peak
   * - out_i, out_q
     - output, real
     - output envelope, V peak, updated every STEP_NS
   * - code[5:0], done
     - output
     - as on the circuit

.. list-table:: Parameters at typ (``signoff run signoff/goolna.toml``, model bench on the extracted core)
   :header-rows: 1

   * - Parameter
     - Value
     - Taken from
   * - GAIN_DB, PHASE_DEG
     - 12.291 dB, -22.7 degrees
     - S21 at 60 GHz, latched code 38
   * - UNTRIMMED_GAIN_DB, UNTRIMMED_PHASE_DEG
     - 12.090 dB, -22.7 degrees
     - S21 at 60 GHz, code 32 with done low
   * - NF_DB, UNTRIMMED_NF_DB
     - 4.347 dB, 4.386 dB
     - .noise at 60 GHz, the same two codes
   * - P1DB_DBM, SMOOTHNESS
     - -10.84 dBm, 2.00
     - Rapp fit to twelve bursts from -40 to -4 dBm, 0.055 dB rms
   * - TRIMMED_CURRENT, UNTRIMMED_CURRENT
     - 0.9959, 0.9131
     - core current over 200 iref, top bench's transient
   * - STEP_ERROR, OFFSET
     - 0.208, -0.0041
     - fitted so that the bias model passes through both currents, so STEP_ERROR also takes
       up the core's step when the replica's feed is cut
   * - WAKE_NS
     - 53 ns
     - the wake bench's analog_wake_ns at typ, rounded up: the wake from the fall of sleep, which
       the model's own sar_ctrl drives
   * - STEP_NS, SEED
     - 0.25 ns, 1
     - set by the user

The model bench writes these parameters as an include (goolna_model_params.svh) in its run
folder, and a receiver simulation takes them from there at the corner it needs. The model has no
AM-PM, and no kept run measures the circuit's phase against input power.

Not covered
-----------

- ngspice has no periodic noise analysis, so the noise figure is a small-signal estimate from
  .noise at the latched bias.
- The coils are lumped models with a Q of 10 at 60 GHz and sit outside the drawn core. No
  electromagnetic model of the coils or of the wiring between the blocks was simulated.
- Sign-off extracts the core for capacitance only. Its wire resistance is simulated only in the
  RC design run (``make rc``), and the inductance of its wiring is estimated by hand and counted
  in the coils (design notes, Drawn core, Line inductance).
- bias_dac, the comparator and the input capacitor are simulated from their schematics.
- Mismatch is simulated at typ only, over 20 samples in sign-off and 60 in ``make mismatch60``.
  The trim's aim of mean plus three sigma within 5 % is missed by 0.15 % over 120 samples (5.15 %),
  and 20 samples were run on the RC extraction (``make rc-spread``) before the standby change.
- The heat coupled between the units is simulated only by ``make thermal``, on the schematic, from
  a point source on a silicon half-space. The kit models no slower thermal path through the
  substrate and the package.
- Compression is measured at typ only and bound by no limit. The model holds no AM-PM and no
  frequency response away from the carrier.
- Six more corners within the specification's ranges, which cross process, supply, temperature
  and the passives' corners, were simulated once by ``make crossings`` on the extracted core with
  the comparator, dac, core and top benches: cross_slow_cold, cross_fast_hot, cross_slow_passives,
  cross_fast_passives, cross_slow_hot_fast_passives and cross_fast_cold_slow_passives. Every row
  of the top bench was met there, with a least gain of 10.37 dB (cross_slow_hot_fast_passives)
  and a greatest trimmed error of 1.24 % (cross_fast_hot), and no log holds an error. No other
  combination was simulated by these benches.
- The hot end with the high supply (85 C, 1.575 V) is run by no corner. Operating points there put
  the cut replica's lower HBT at 1.05 V of Vce while the amplifier runs and the middle nodes at up
  to 1.09 V in standby, above the rule of 1 V, and with fast MOS, slow passives and vdd_logic at
  1.08 V the states bench reads 1.39 V across one comparator device with iref at
  zero (design notes, Off states and standby).
- Standby with iref stopped, and the wake from it, are not simulated. The power of the search's
  logic, whose clock keeps running in standby, is in no figure.
