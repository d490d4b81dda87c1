* goolna: the four coils and the wiring of the blocks
.include coil.sp

.subckt goolna_analog rf_in rf_out vdd vdd_logic vss iref cmp code0 code1 code2 code3 code4 code5 done

* coils, Q = 10, outside the drawn core
xlb rf_in base coil l=120p
xle emitter vss coil l=32p
xls collector tank coil l=60p
xlp tank vdd coil l=120p

xcore base emitter collector tank rf_out vbias replica vdd vss lna_core
xdac code0 code1 code2 code3 code4 code5 done nref vbias vdd vdd_logic vss bias_dac
xcmp iref replica nref cmp vdd vdd_logic vss comparator

.ends goolna_analog
