# goolna

Goolna is the 60 GHz low-noise amplifier at the front of a wearable receiver, on IHP SG13G2.
A single npn13G2 cascode is matched for noise and input power at once. Its bias trims itself at
start-up: a replica of the cascode, a 6-bit PMOS current DAC into a diode HBT, a current comparator
and a successive-approximation search in SystemVerilog set the core collector current to 200 times
an outside 20 uA reference, so the current density of minimum noise holds over process, supply and
temperature.

```
              vdd (1.5 V)                                   vdd_logic (1.2 V)
                 |                                                 |
 rf_in -- Lb --+-- Cu (per unit) --+-- Q1/Q2 cascode -- Ls --+-- Cout -- rf_out
                                  |    |       |             Lp
                                  Ru   Re, Le  Rd1/Rd2      vdd
                                  |            (cascode base, damped bypass)
 vbias <--------------------------+---- Ru -- replica Q1r/Q2r ---> comparator <-- iref
   ^                                                         |
   |   diode HBT Qd <-- bias_dac: fixed (from iref) + 6-bit +-40 %  <-- sar_ctrl <-- clk, pgood
                                                         code[5:0], done
```

## Results

Every figure below comes from the schematic (no layout is drawn yet), with the search co-simulated
in Icarus through d_cosim, from `signoff run signoff/goolna.toml` as run by `.ci/run` on a clean
clone on 2026-12-22. The worst corner is the worst of typ, slow_cold, slow_hot and fast_cold.

| figure | limit | typical | worst corner | source |
|---|---|---|---|---|
| S21, least from 57 to 64 GHz | at least 9 dB | 13.90 dB | 10.91 dB (slow_hot) | schematic, rf bench |
| noise figure at 60 GHz, from .noise | at most 7.5 dB | 3.42 dB | 4.94 dB (slow_hot) | schematic, rf bench |
| S11, greatest from 59 to 63 GHz | at most -7 dB | -11.52 dB | -10.64 dB (fast_cold) | schematic, rf bench |
| mu, least from 1 to 110 GHz | above 1 | 1.045 | 1.038 (fast_cold) | schematic, rf bench |
| Vce, greatest of the cascode HBTs | under 1 V | 0.843 V | 0.885 V (slow_cold) | schematic, rf bench |
| total power after calibration | at most 13 mW (typ) | 11.36 mW | | schematic, top bench |
| trim error, corners | at most 5 % | 0.13 % | 0.57 % (slow_hot) | schematic, top bench |
| trim error, 20 mismatch samples | at most 5 % | | 3.34 % (worst sample, typ) | schematic, top bench |
| untrimmed error at code 32 | printed | -6.5 % | -9.7 % (slow_hot) | schematic, top bench |
| latch time after pgood | at most 80 cycles | 58.3 cycles | 58.3 cycles | schematic, top bench |
| gain at 60 GHz of the whole circuit | at least 9 dB | 14.08 dB | 11.67 dB (slow_hot) | schematic, top bench |
| stretch: S11 at most -10 dB | | -11.52 dB | -10.64 dB (fast_cold) | schematic, rf bench |
| stretch: noise figure at most 6 dB at typ | | 3.42 dB | | schematic, rf bench |

The model, the logic testbench, the logic's flow and the core's layout are not built yet, so their
rows stand open in `signoff/pending`, which CI prints.

## Ports

| port | direction | domain | function |
|---|---|---|---|
| rf_in | input | RF | 50 ohm input, AC-coupled |
| rf_out | output | RF | 50 ohm output, AC-coupled |
| vdd | supply | 1.5 V (1.425 to 1.575 V) | RF stage and bias |
| vdd_logic | supply | 1.2 V (1.08 to 1.32 V) | comparator, DAC switch drivers, logic |
| vss | ground | | one ground for both rails |
| iref | input | analog | 20 uA reference current, sunk into an NMOS diode |
| clk | input | logic | 20 MHz |
| pgood | input | logic | power-good, asynchronous |
| code[5:0] | output | logic | trim code |
| done | output | logic | high once the code is latched |

pgood must stay low until both rails and iref have been settled for 20 us, also after a supply dip,
because the HBTs warm up with a time constant of about 5 us and the search takes 2.95 us. The top
bench raises pgood exactly 20 us after the rails settle.

## Files

| path | contents |
|---|---|
| spice/coil.sp | lumped coil, Q = 10 at 60 GHz |
| spice/lna_core.sp | cascode of 8 input and 4 cascode units, replica, divider, Cout, bypasses |
| spice/bias_dac.sp | iref copy, 6-bit PMOS current-steering DAC with half-step cell, diode HBT Qd |
| spice/comparator.sp | replica and iref mirrors, pass device, threshold stage, output inverter |
| spice/goolna.sp | the coils and the wiring (goolna_analog), and the search through d_cosim (goolna) |
| rtl/sar_ctrl.sv | the successive-approximation search |
| benches/ | top, rf, and the block benches core, dac, comparator and unit |
| measure/ | noise figure, S-parameters, mu and band picks |
| tests/ | tests of the measurement code and of the search through d_cosim; planted faults |
| doc/ | design notes and the design review |

## Use

The project needs the `signoff` command, which is the project's sign-off and is installed on the
machine. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every
failing item is on the pending list. It also needs ngspice 45 with d_cosim, Icarus Verilog and the
IHP SG13G2 PDK under $PDK_ROOT.

On a fresh machine two commands do all the set-up and runs:

```
make          # builds the search and runs the whole circuit at typical, printing its figures
make check    # builds, runs the tests, the comparator check and signoff run on every configuration in signoff/
```

`.ci/run` installs what the checks use and calls `make check`. `make unit` prints the unit
characterisation used to size the input device.
