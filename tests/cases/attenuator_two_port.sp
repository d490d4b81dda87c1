.param loss_db=6
.param k='pow(10, loss_db/20)'
.param rshunt='50*(k+1)/(k-1)'
.param rseries='50*(k*k-1)/(2*k)'
.param body_dtemp=0
.param trimmed_code=37

* matched pad in place of the amplifier, with its ports
.subckt goolna_analog rf_in rf_out vdd vdd_logic vss iref cmp iref_ok code0 code1 code2 code3 code4 code5 done sleep
r1 rf_in vss {rshunt} dtemp={body_dtemp}
r2 rf_in rf_out {rseries} dtemp={body_dtemp}
r3 rf_out vss {rshunt} dtemp={body_dtemp}

* iref sunk into 1 ohm, read whole, and two copies of the stand-in may share it
viref iref iref_sense 0
rreference iref_sense vss 1

* core current of a bias trimmed at trimmed_code, 200 iref there with done high and one DAC
* step of 1 / (48 + trimmed_code + 0.5) of that a code
xlp tank vdd supply_coil
bcore tank vss i = {200 / (48 + trimmed_code + 0.5)} * i(viref) * (48 + 0.5 * v(done) / v(vdd_logic) +
+ (v(code0) + 2 * v(code1) + 4 * v(code2) + 8 * v(code3) + 16 * v(code4) + 32 * v(code5)) / v(vdd_logic))

* Vce of 0.3 V for every Q1 and 0.7 V for Q2 at 1.5 V, 0.6 V for Q1r and 0.4 V for Q2r
rcollector vdd collector 3k
xcore collector replica vdd vss core_nets
.ends goolna_analog

.subckt supply_coil a b
lseries a b 177p
.ends supply_coil

.subckt core_nets collector replica vdd vss
rmiddle collector middle 7k
remitter middle unit_emitter1 3k
rground unit_emitter1 vss 2k
rreplica vdd replica 5k
rreplica_middle replica replica_middle 4k
rreplica_ground replica_middle vss 6k
runit2 unit_emitter1 unit_emitter2 1m
runit3 unit_emitter1 unit_emitter3 1m
runit4 unit_emitter1 unit_emitter4 1m
runit5 unit_emitter1 unit_emitter5 1m
runit6 unit_emitter1 unit_emitter6 1m
runit7 unit_emitter1 unit_emitter7 1m
runit8 unit_emitter1 unit_emitter8 1m
rreplica_emitter1 replica_emitter1 vss 1m
rreplica_emitter2 replica_emitter2 vss 1m
rreplica_emitter3 replica_emitter3 vss 1m
rreplica_emitter4 replica_emitter4 vss 1m
rreplica_emitter5 replica_emitter5 vss 1m
rreplica_emitter6 replica_emitter6 vss 1m
rreplica_emitter7 replica_emitter7 vss 1m
rreplica_emitter8 replica_emitter8 vss 1m
.ends core_nets
