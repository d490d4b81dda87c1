.param loss_db=6
.param k='pow(10, loss_db/20)'
.param rshunt='50*(k+1)/(k-1)'
.param rseries='50*(k*k-1)/(2*k)'
.param body_dtemp=0

* matched pad in place of the amplifier, with its ports
.subckt goolna_analog rf_in rf_out vdd vdd_logic vss iref cmp code0 code1 code2 code3 code4 code5 done
r1 rf_in vss {rshunt} dtemp={body_dtemp}
r2 rf_in rf_out {rseries} dtemp={body_dtemp}
r3 rf_out vss {rshunt} dtemp={body_dtemp}

* 4 mA through the supply coil at 1.5 V
xlp tank vdd supply_coil
rtank tank vss 375

* Vce of 0.3 V for Q1, 0.7 V for Q2 and 1.0 V for Q2r at 1.5 V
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
rreplica vdd replica 500
rreplica_middle replica replica_middle 10k
rreplica_ground replica_middle vss 4.5k
.ends core_nets
