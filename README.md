# goolna

Goolna is the 60 GHz low-noise amplifier at the front of a wearable receiver, on IHP SG13G2.
A single npn13G2 cascode is matched for noise and input power at once. Its bias trims itself at
start-up: a replica of the cascode, a 6-bit PMOS current DAC into a diode HBT, a current comparator
and a successive-approximation search in SystemVerilog set the core collector current to 200 times
an outside 20 uA reference, so the current density of minimum noise holds over process, supply and
temperature. The replica has the core's eight units and is fed only during the search. Once the
code is latched, bias_dac cuts its base feed, so it draws no power while the amplifier runs.

The part inside the double frame, lna_core, is drawn in Magic (layout/lna_core.tcl), and every
figure of the whole circuit is simulated on its extracted netlist. The coils, the input
capacitor, the bias DAC, the comparator and the search are simulated from their schematics.
A real-number SystemVerilog model (model/goolna_model.sv) stands for the whole amplifier in the
receiver's simulations, and doc/datasheet.rst is the datasheet.

```
                                              vdd (1.5 V)
                                                   |
              +=============== lna_core, drawn ================+
rf_in -+- Lb -|- base -- Cu, Ru (each unit) -- Q1 (8), Q2 (4)  |
       |      |                                collector ------|-- Ls --+-- Lp -- vdd
      Cin     |  Re (each unit) -- emitter --------------------|-- Le   |
       |      |  Rd1, Rd2, damped bypass at the cascode base   |        |
      vss     |  Cout ---------------------------------- tank -|--------+
              |                                        rf_out -|--> rf_out
              |  replica Q1r, Q2r (8), among the core units    |
              +=====|=======|===============|==================+
                    | vbias | replica_bias  | replica
                    |       | (cut by done) v
      Qd, bias_dac <-- code, done     comparator <-- iref        vdd_logic (1.2 V)
                    ^                       | cmp
                    +------- sar_ctrl <-----+ <-- clk, pgood, standby
```

lna_core holds the eight input units and four cascode units, the eight replica units
interleaved with them, every Cu, Ru and Re, the cascode divider and its damped bypass, Cout and
the supply capacitor. Its area is 27,706 um2 (`signoff run signoff/lna_core.toml`). Its wiring is
drawn so that its resistance costs little: cut arrays on every pad, neck and stack, a wide
cascode bar with a bypass split in three, a vss grid, and every replica unit wired as a core
unit. Sign-off extracts capacitance only, so `make rc` runs the same benches on the layout
extracted with its wire resistance.

## Results

Every figure in the columns "typical" and "worst corner" comes from `signoff run
signoff/goolna.toml`, as run by `.ci/run` on a clean clone on 2026-12-24, on the
capacitance-only extraction of lna_core, with bias_dac, the comparator and the coils from their
schematics, and with the search co-simulated in Icarus through d_cosim. The columns marked RC
come from `make rc` on 2026-12-24, a design run outside CI on the same layout extracted with
its wire resistance, which runs the core, rf and top benches. The worst corner is the worst of typ,
slow_cold, slow_hot and fast_cold. The states bench runs at fast_cold and slow_hot only.

| figure | limit | typical | worst corner | RC, typical | RC, worst corner | source |
|---|---|---|---|---|---|---|
| S21, least from 57 to 64 GHz | at least 9 dB | 12.06 dB | 10.18 dB (slow_hot) | 12.10 dB | 9.91 dB (slow_hot) | extracted core, rf bench |
| noise figure at 60 GHz, from .noise | at most 7.5 dB | 4.35 dB | 5.99 dB (slow_hot) | 4.51 dB | 6.19 dB (slow_hot) | extracted core, rf bench |
| S11, greatest from 59 to 63 GHz | at most -7 dB | -11.72 dB | -10.03 dB (fast_cold) | -11.79 dB | -10.01 dB (fast_cold) | extracted core, rf bench |
| mu, least from 1 to 110 GHz | above 1 | 1.040 | 1.033 (fast_cold) | 1.040 | 1.034 (fast_cold) | extracted core, rf bench |
| Vce, greatest of every HBT in lna_core, replica included, code latched | under 1 V | 0.889 V | 0.916 V (slow_hot) | 0.885 V | 0.912 V (slow_hot) | extracted core, rf bench |
| total power after calibration | at most 13 mW (typ) | 7.30 mW | | 7.27 mW | | extracted core, top bench |
| trim error, corners | at most 5 % | 0.41 % | 1.53 % (fast_cold) | 0.80 % | 1.81 % (slow_hot) | extracted core, top bench |
| trim error, 20 mismatch samples | at most 5 % | | 3.93 % (worst sample, typ) | | 3.18 % (worst sample, typ, `make rc-spread` before the standby change) | extracted core, top bench |
| untrimmed error at code 32 | printed | -8.7 % | -12.7 % (slow_hot) | -10.0 % | -13.3 % (slow_hot) | extracted core, top bench |
| latch time after pgood | at most 80 cycles | 58.3 cycles | 58.3 cycles | 58.3 cycles | 58.3 cycles | extracted core, top bench |
| gain at 60 GHz of the whole circuit | at least 9 dB | 12.25 dB | 10.53 dB (slow_hot) | 12.28 dB | 10.36 dB (slow_hot) | extracted core, top bench |
| stretch: S11 at most -10 dB | | -11.72 dB | -10.03 dB (fast_cold) | -11.79 dB | -10.01 dB (fast_cold) | extracted core, rf bench |
| stretch: noise figure at most 6 dB at typ | | 4.35 dB | | 4.51 dB | | extracted core, rf bench |
| core noise figure at 60 GHz, core bench | at most 7.5 dB | 4.34 dB | 6.00 dB (slow_hot) | 4.50 dB | 6.21 dB (slow_hot) | extracted core, `signoff run signoff/lna_core.toml` |
| wake, gain within 0.5 dB of its settled value after standby falls, slowest clock phase (own) | at most 200 ns | 153.7 ns | 158.7 ns (slow_cold) | | | extracted core, wake bench |
| standby power from vdd and vdd_logic at the standby operating point, iref flowing (own) | at most 10 uW (typ) | 1.24 uW | 1.93 uW (fast_cold) | | | extracted core, wake bench |
| Vce, greatest of every HBT in the search, the cut, standby and without iref (own) | at most 1 V (fast_cold, slow_hot) | | 0.944 V (slow_hot) | | | extracted core, states bench |
| voltage across any sg13_lv device, greatest in the same states (own) | at most 1.32 V (fast_cold, slow_hot) | | 1.32 V (fast_cold) | | | extracted core, states bench |
| trim error with iref switched on 5 us after pgood (own) | at most 5 % (typ) | 0.41 % | | | | extracted core, top bench |
| trim error with standby raised for 2 us during the search (own) | at most 5 % (typ) | 0.41 % | | | | extracted core, top bench |
| model gain at 60 GHz against the whole circuit | at most 0.7 dB (typ) | 0.042 dB | | | | model against the extracted core, model bench |
| model phase at 60 GHz against the whole circuit's burst (own) | at most 5 degrees (typ) | 2.79 degrees | | | | model against the extracted core, model bench |
| model noise figure against the circuit's (own) | at most 0.3 dB (typ) | 0.016 dB | | | | model against the extracted core, model bench |
| model compression near its 1 dB point against the circuit's bursts (own) | at most 0.3 dB (typ) | 0.002 dB | | | | model against the extracted core, model bench |
| input 1 dB compression point | reported | -10.8 dBm | | | | extracted core, model bench |
| failed checks of the search's testbench | 0 | 0 | | | | model of the bias, logic bench |
| unknown outputs 3 ns after each fall of pgood, before the next clock edge, and after it | 0 | 0 | | | | Icarus, logic bench |
| setup and hold slack of the routed search, slow and fast, 5 % derate | at least 0 ns | | 38.93 ns, 0.117 ns | | | routed sar_ctrl with OpenRCX wiring, flow bench |
| violations left by the router | 0 | 0 | | | | routed sar_ctrl, flow bench |

Rows marked (own) are the project's own and are set in signoff/goolna.toml. Every other row is
the specification's, with its limit locked in signoff/goolna.limits.toml, or in
signoff/lna_core.limits.toml for the core noise figure. The rf bench also fails when the core
current departs from 200 iref by more than 5 %. The table of the sign-off run marks every row as
met on the schematic because bias_dac and the comparator are schematics, although every bench
runs the extracted lna_core. Both of the project's stretch aims are missed: the wake's 50 ns at
every corner, because sar_ctrl's synchroniser alone takes up to two clock cycles (101.3 ns in the
bench) before sleep falls, and the standby power's 1 uW at every corner but slow_cold (0.60 uW).

With the coils of the design, the schematic gives a noise figure of 3.87 dB at typ (`signoff sim
signoff/goolna.toml core --corner typ --schematic`), so the drawing costs 0.48 dB, and the wire
resistance 0.16 dB more. On the drawing before the middle-node clamps, deleting one node's
extracted capacitors at a time put most of that cost on the middle node (0.23 dB) and the unit
bases (0.19 dB), as the design notes give under Drawn core. Every row of the specification is
met at the four corners, and `signoff/pending` holds no row. The rule that every HBT's Vce stays
under 1 V is missed at 85 C with vdd at 1.575 V, which no corner runs (datasheet, Not covered).
Both configurations end in SIGNOFF PASS. The whole
`.ci/run` on a clean clone with an empty HOME took 22.8 minutes (1367 s) of wall time on 8 cores
of a 2.0 GHz host (exit 0), over the aim of 15 minutes, and gave the figures of the table above.
The same run took 13.3 minutes (800 s) on the host where the benches' time-outs were set
(design notes, CI time with the wake bench, and Time-outs on a slower host).

The trim's aim of mean plus three sigma within 5 % over 60 samples at typ is missed on the
capacitance-only extraction since the standby change: `make mismatch60` gives a mean of -0.24 %
and a sigma of 1.72 %, so 5.41 %, with the worst sample at -4.68 %, and a second population of
60 (seed 4) gives 4.91 %, 5.15 % over the 120 (design notes, Tail of the trim after the standby
change). No sample lies beyond 5 %.

## Ports

| port | direction | domain | function |
|---|---|---|---|
| rf_in | input | RF | 50 ohm input, AC-coupled |
| rf_out | output | RF | drives a 50 ohm load, AC-coupled |
| vdd | supply | 1.5 V (1.425 to 1.575 V) | RF stage and bias |
| vdd_logic | supply | 1.2 V (1.08 to 1.32 V) | comparator, DAC switch drivers, logic |
| vss | ground | | one ground for both rails |
| iref | input | analog | 20 uA reference current, sunk into an NMOS diode |
| clk | input | logic | 20 MHz |
| pgood | input | logic | high once both rails and iref have settled, asynchronous, a fall resets the search |
| standby | input | logic, vdd_logic | acts only while pgood is high. High turns every current of the RF stage and the bias from vdd and vdd_logic off and keeps the code and done, and low returns the amplifier at the kept code. While pgood is low, sleep stays low whatever standby is, and the core runs at code 32 |
| code[5:0] | output | logic | trim code |
| done | output | logic | high once the code is latched |

pgood must stay low until both rails and iref have been settled for 20 us, also after a supply
dip. In the kit's model an HBT unit heats itself through 11.35 K/mW and 0.43 pJ/K, a time constant
of about 5 ns, so the 20 us cover that warming many times over. The kit models no slower thermal
path through the substrate and the package, so no bench shows how far the die warms after the
search. The search then takes 2.9 us (58.3 cycles at 20 MHz, top bench). The top bench raises
pgood exactly 20 us after the rails settle.

## Files

| path | contents |
|---|---|
| spice/coil.sp | lumped coil, Q = 10 at 60 GHz |
| spice/lna_core.sp | cascode of 8 input and 4 cascode units, replica of 8 units, divider, Cout, bypasses |
| spice/bias_dac.sp | iref copy, 6-bit PMOS current-steering DAC with half-step cell, diode HBT Qd, the replica's feed switch |
| spice/comparator.sp | replica and iref mirrors, pass device, threshold stage, output inverter |
| spice/goolna.sp | the input capacitor, the coils and the wiring (goolna_analog), and the search through d_cosim (goolna) |
| layout/lna_core.tcl | Magic script that draws lna_core; extblock.py adds EXTBlock and empties the dummy units, wide_space.py measures the space beside wide metal lines, picture.py makes doc/lna_core.png |
| rtl/sar_ctrl.sv | the successive-approximation search |
| model/ | the complex-envelope model goolna_model.sv, the behavioural bias current goolna_bias.sv that it shares with the search's testbench, and the tone driver of the model bench |
| flow/ | the search's stock OpenROAD flow: config.mk, constraint.sdc and run.sh |
| benches/ | top, rf, wake, states, model, logic and headline, the block benches core, dac, comparator and unit, the trim budget's benches, and thermal |
| measure/ | noise figure, S-parameters, mu, band picks, the wake time (wake.py), and the model's gain, tone and compression fit |
| tests/ | tests of the measurement code, of the wide-line space check and of the search through d_cosim; the search's testbench and reset test in tests/logic; planted faults |
| doc/ | the datasheet and its plots, design notes, the design review and the picture of the layout |
| signoff/ | goolna.toml for the whole circuit, lna_core.toml for the drawn core, their locked limits, and the pending list |

## Use

The project needs the `signoff` command, which is the project's sign-off and is installed on the
machine. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the pending list. It also needs ngspice 45 with d_cosim, Icarus Verilog, Magic,
Netgen, KLayout with its Python module, OpenROAD-flow-scripts with Yosys and OpenROAD under
$FLOW_HOME, and the IHP SG13G2 PDK under $PDK_ROOT.

On a fresh machine two commands do all the set-up and runs:

```
make          # builds the search, runs top and rf at typical and prints the headline figures against their limits
make check    # builds, runs the tests, the comparator check, the wide-line space check and signoff run on every configuration in signoff/
```

`.ci/run` installs what the checks use and calls `make check`, which draws the core
(`make layout`) before sign-off. The kit's KLayout deck, which signoff's drc runs, takes every
pair of lines as shielded in the rules on space beside wide metal lines (M1.e, M1.f, Mn.e and
Mn.f), so it reports no violation of them. `make wide-space` measures these rules on the drawn
core without shielding (layout/wide_space.py), and `make check` fails on any violation. The design runs below
stay outside CI, and the design notes give their results.

| command | run |
|---|---|
| `make unit` | unit characterisation used to size the input device |
| `make rc` | core, rf and top at the four corners on the layout extracted with its wire resistance (copies of the configurations under build/rc) |
| `make rc-spread` | top at typ over 20 mismatch samples on the same RC extraction (RC_SAMPLES) |
| `make layout-picture` | doc/lna_core.png from the drawn core |
| `make sensitivity` | S21 at slow_hot with 5 fF less, none and 5 fF more at the collector |
| `make mu-wide` | mu from 0.1 to 300 GHz at every corner |
| `make crossings` | comparator, dac, core and top at the six crossings of the specification's ranges |
| `make states` | the off states (search, cut replica, standby, iref at zero) at fast_cold and slow_hot, as sign-off runs them |
| `make wake` | standby power and the wake at the four corners, as sign-off runs them |
| `make thermal` | the core current's step at the cut with the units' thermal nodes coupled, typ and slow_hot, on the schematic |
| `make budget` | the trim's error budget over 40 mismatch samples at typ |
| `make mismatch60` | the signed trimmed error over 60 mismatch samples at typ |
| `make power-sweep` | gain against input power at typ from -40 dBm past the 1 dB compression point |
| `make logic` | the search's testbench and reset test once |
| `make flow` | the search's stock OpenROAD flow once |
| `make plots` | the datasheet's plots in doc/ from a sign-off run and the power sweep (PLOT_RUN, POWER_SWEEP) |
