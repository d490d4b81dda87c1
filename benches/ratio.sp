goolna core: core collector current, once the replica is cut off, against the replica's at one dac current
.include ../spice/coil.sp

vsupply vdd 0 {vdd}

* bias stand-in, trimmed below until the core draws 4 mA
ibias vdd vbias 0.5m
xqd vbias diode_base diode_emitter 0 npn13G2 Nx=1
xrda diode_base diode_feed 0 rppd w=0.5u l=19.415u b=0
xrdb diode_feed vbias 0 rppd w=0.5u l=295.04u b=0
xrde diode_emitter 0 0 rppd w=6.66u l=0.5u b=0

* core with its coils, as in goolna_analog
rsource rf_in 0 50
xlb rf_in base coil l=155p
xle emitter 0 coil l=38p
xls collector tank coil l=210p
xlp tank supply coil l=155p
vcore supply vdd 0
* divider's foot grounded, as the closed switches of bias_dac leave it
xcore base emitter collector tank rf_out vbias replica_bias replica 0 vdd 0 lna_core

* replica feed, cut below as done cuts it in bias_dac
rfeed vbias replica_bias 1m
rcut replica_bias 0 1e12
rload rf_out 0 50

* The replica's collector is held where the comparator's pmos diode puts it at
* 4 mA, so no comparator device enters the ratio.
vreplica replica 0 {vdd-0.46}

.control
set num_threads=1
let target = 4m
let ibias_now = 0.5m
let k = 0
while k lt 8
  alter ibias dc = $&ibias_now
  op
  set run = $curplot
  setplot const
  let ibias_now = ibias_now*target/(-{$run}.i(vcore))
  destroy $run
  let k = k + 1
end
alter ibias dc = $&ibias_now

op
set on = $curplot

* The replica's base currents then leave vbias, so qd and the core take them.
alter rfeed = 1e12
alter rcut = 1m
op
let ic_core_ma = -{$on}.i(vcore)*1e3
let ic_replica_ma = -{$on}.i(vreplica)*1e3
let vbias_v = {$on}.v(vbias)
let ic_core_off_ma = -i(vcore)*1e3
let ratio_on_pct = 100*(ic_core_ma/ic_replica_ma - 1)
let ratio_pct = 100*(ic_core_off_ma/ic_replica_ma - 1)
let cut_step_pct = 100*(ic_core_off_ma/ic_core_ma - 1)
print ic_core_ma ic_replica_ma vbias_v ic_core_off_ma ratio_on_pct ratio_pct cut_step_pct
.endc

.end
