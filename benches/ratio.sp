goolna core: core collector current against the replica's at one vbias
.include ../spice/coil.sp

vsupply vdd 0 {vdd}

* bias stand-in, trimmed below until the core draws 4 mA
ibias vdd vbias 0.5m
xqd vbias diode_base diode_emitter 0 npn13G2 Nx=1
xrda diode_base diode_feed 0 rppd w=0.5u l=19.415u b=0
xrdb diode_feed vbias 0 rppd w=0.5u l=236.03u b=0
xrde diode_emitter 0 0 rppd w=6.66u l=0.5u b=0

* core with its coils, as in goolna_analog
rsource rf_in 0 50
xlb rf_in base coil l=155p
xle emitter 0 coil l=38p
xls collector tank coil l=210p
xlp tank supply coil l=155p
vcore supply vdd 0
xcore base emitter collector tank rf_out vbias replica vdd 0 lna_core
rload rf_out 0 50

* The replica's collector is held where the comparator's pmos diode puts it at
* 2 mA, so no comparator device enters the ratio.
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
let ic_core_ma = -i(vcore)*1e3
let ic_replica_ma = -i(vreplica)*1e3
let ratio_pct = 100*(ic_core_ma/(2*ic_replica_ma) - 1)
let vbias_v = v(vbias)
print ic_core_ma ic_replica_ma ratio_pct vbias_v
.endc

.end
