goolna core: RF path with a stand-in bias, S-parameters and noise
.include ../spice/coil.sp
.include ../spice/lna_core.sp

* input capacitor and coils as in goolna_analog
.param lb=155p le=38p ls=210p lp=155p cin_side=5.1u

* capacitance added at the collector by make sensitivity
.param cextra=0

* S-parameter sweep, widened by make mu-wide
.param sweep_points=219 sweep_start=1e9 sweep_stop=110e9
.csparam sweep_points={sweep_points} sweep_start={sweep_start} sweep_stop={sweep_stop}

vsupply vdd 0 {vdd}

* bias stand-in: one unit diode at the core's density
ibias vdd diode 0.5m
xqd diode diode_base diode_emitter 0 npn13G2 Nx=1
xrda diode_base diode_feed 0 rppd w=0.5u l=19.415u b=0
xrdb diode_feed diode 0 rppd w=0.5u l=295.04u b=0
xrde diode_emitter 0 0 rppd w=6.66u l=0.5u b=0

* copy for S-parameters
vport1 s_in 0 dc 0 ac 1 portnum=1 z0=50
xcin_s s_in 0 cap_cmim w={cin_side} l={cin_side}
xlb_s s_in s_base coil l={lb}
xle_s s_emitter 0 coil l={le}
xls_s s_collector s_tank coil l={ls}
xlp_s s_tank s_supply coil l={lp}
vsense s_supply vdd 0
* The replica is fed as during the search, because its HBTs at zero current stall the operating
* point at slow_hot. The divider's foot is grounded here, as the closed switches of bias_dac
* leave it.
xcore_s s_base s_emitter s_collector s_tank s_out diode diode s_replica 0 vdd 0 lna_core
vreplica_s s_replica 0 {vdd-0.5}
cextra_s s_collector 0 {cextra}
vport2 s_out 0 dc 0 ac 0 portnum=2 z0=50

* copy for noise
* ngspice 45 adds tnom in Celsius to a resistor's instance temp in .noise, so -10.15 gives 290 K.
* The load is noiseless so that the figure is the amplifier's own.
vsignal n_signal 0 dc 0 ac 1
rsignal n_signal n_in 50 temp=-10.15
xcin_n n_in 0 cap_cmim w={cin_side} l={cin_side}
xlb_n n_in n_base coil l={lb}
xle_n n_emitter 0 coil l={le}
xls_n n_collector n_tank coil l={ls}
xlp_n n_tank vdd coil l={lp}
xcore_n n_base n_emitter n_collector n_tank n_out diode diode n_replica 0 vdd 0 lna_core
vreplica_n n_replica 0 {vdd-0.5}
cextra_n n_collector 0 {cextra}
rload n_out 0 50 noisy=0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
let target = 4m
let ibias_now = 0.5m

* calibration: trim the stand-in until the core draws 4 mA
let k = 0
while k lt 6
  alter ibias dc = $&ibias_now
  op
  set run = $curplot
  setplot const
  let ibias_now = ibias_now*target/(-{$run}.i(vsense))
  destroy $run
  let k = k + 1
end
alter ibias dc = $&ibias_now

op
let ic_core_ma = -i(vsense)*1e3
let ic_replica_ma = -i(vreplica_s)*1e3
let vce1_v = v(xcore_s.middle) - v(xcore_s.unit_emitter1)
let vce2_v = v(s_collector) - v(xcore_s.middle)
let vce2r_v = v(s_replica) - v(xcore_s.replica_middle)
let vbias_v = v(diode)
print ic_core_ma ic_replica_ma vce1_v vce2_v vce2r_v vbias_v

* small-signal tables, read by the post script
sp lin $&sweep_points $&sweep_start $&sweep_stop
wrdata sparam.txt S_1_1 S_2_1 S_1_2 S_2_2
noise v(n_out) vsignal lin 1 60e9 60e9 1
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum onoise_rsignal
.endc
.end
