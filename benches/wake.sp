goolna standby: power in standby and the gain's return at 60 GHz once sleep falls

.include ../spice/goolna.sp

* -40 dBm available from the 50 ohm source, in 2 ns bursts read over their last 1 ns
.param rf_amplitude={2*sqrt(2*50*1e-7)} rf_length=2n
.param code=32 sleep_hold=0
.param reference_start=0.3u sleep_start=1u edge=11u

vvdd vdd 0 {vdd}
vvdd_logic vdd_logic 0 {vdd_logic}
iiref 0 iref_source 20u
riref iref_source 0 10meg
viref iref_source iref 0

* latched code and done, as the search's output drivers give them
vcode0 code0_source 0 {vdd_logic*(code-2*floor(code/2))}
vcode1 code1_source 0 {vdd_logic*(floor(code/2)-2*floor(code/4))}
vcode2 code2_source 0 {vdd_logic*(floor(code/4)-2*floor(code/8))}
vcode3 code3_source 0 {vdd_logic*(floor(code/8)-2*floor(code/16))}
vcode4 code4_source 0 {vdd_logic*(floor(code/16)-2*floor(code/32))}
vcode5 code5_source 0 {vdd_logic*floor(code/32)}
vdone done_source 0 {vdd_logic}
rcode0 code0_source code0 1k
rcode1 code1_source code1 1k
rcode2 code2_source code2 1k
rcode3 code3_source code3 1k
rcode4 code4_source code4 1k
rcode5 code5_source code5 1k
rdone done_source done 1k

* sleep for 10 us, with the 100 ps edges of the search's output drivers
vsleep sleep_source 0 pwl(0 0 {sleep_start} 0 {sleep_start+100p} {vdd_logic} {edge} {vdd_logic} {edge+100p} 0)
* vsleep_hold holds sleep high for the standby operating point
vsleep_hold sleep_held sleep_source dc {sleep_hold*vdd_logic}
rsleep sleep_held sleep 1k

* bursts: one before sleep, a train after its fall, and one 10 us later
vgate gate 0 pwl(0 0
+ {reference_start} 0
+ {reference_start+10p} 1
+ {reference_start+rf_length} 1
+ {reference_start+rf_length+10p} 0
+ {edge} 0
+ {edge+10p} 1
+ {edge+rf_length} 1
+ {edge+rf_length+10p} 0
+ {edge+10n} 0
+ {edge+10n+10p} 1
+ {edge+10n+rf_length} 1
+ {edge+10n+rf_length+10p} 0
+ {edge+20n} 0
+ {edge+20n+10p} 1
+ {edge+20n+rf_length} 1
+ {edge+20n+rf_length+10p} 0
+ {edge+30n} 0
+ {edge+30n+10p} 1
+ {edge+30n+rf_length} 1
+ {edge+30n+rf_length+10p} 0
+ {edge+40n} 0
+ {edge+40n+10p} 1
+ {edge+40n+rf_length} 1
+ {edge+40n+rf_length+10p} 0
+ {edge+50n} 0
+ {edge+50n+10p} 1
+ {edge+50n+rf_length} 1
+ {edge+50n+rf_length+10p} 0
+ {edge+75n} 0
+ {edge+75n+10p} 1
+ {edge+75n+rf_length} 1
+ {edge+75n+rf_length+10p} 0
+ {edge+100n} 0
+ {edge+100n+10p} 1
+ {edge+100n+rf_length} 1
+ {edge+100n+rf_length+10p} 0
+ {edge+150n} 0
+ {edge+150n+10p} 1
+ {edge+150n+rf_length} 1
+ {edge+150n+rf_length+10p} 0
+ {edge+200n} 0
+ {edge+200n+10p} 1
+ {edge+200n+rf_length} 1
+ {edge+200n+rf_length+10p} 0
+ {edge+300n} 0
+ {edge+300n+10p} 1
+ {edge+300n+rf_length} 1
+ {edge+300n+rf_length+10p} 0
+ {edge+10u} 0
+ {edge+10u+10p} 1
+ {edge+10u+rf_length} 1
+ {edge+10u+rf_length+10p} 0)
brf rf_source 0 v = v(gate)*{rf_amplitude}*sin(2*pi*60e9*time)
rrf_source rf_source rf_in 50
rrf_load rf_out 0 50

xgoolna rf_in rf_out vdd vdd_logic 0 iref cmp iref_ok code0 code1 code2 code3 code4 code5 done sleep goolna_analog

.save v(rf_out) v(vdd) v(vdd_logic) v(sleep) i(vvdd) i(vvdd_logic) i(viref) l.xgoolna.xlp.lseries#branch

* Without hints the operating point at some trial codes fails at typ, in gmin and source stepping alike.
.nodeset v(xgoolna.vbias)=0.97 v(xgoolna.xdac.pref)=1.1
+ v(xgoolna.nref)=0.53 v(xgoolna.replica)=1.3

* The extracted core's coupling capacitors fill SPARSE's factors, so the transient runs on KLU.
.options klu

.control
set num_threads=1

* the code the search latches, found on the core current itself with done high
let code = 0
let bit = 32
while bit >= 1
  let trial = code + bit
  alterparam code = $&trial
  reset
  op
  if -i(l.xgoolna.xlp.lseries) <= 200*i(viref)
    let code = trial
  end
  let bit = bit / 2
end
alterparam code = $&code
reset
echo "code = $&code"

tran 5n 21.002u

* Leakage sets vbias in standby, so the bias takes far longer than the bench to discharge.
* The standby figures come from the operating point with sleep held high.
meas tran late_vdd_a avg i(vvdd) from=10u to=10.5u
meas tran late_vdd_v avg v(vdd) from=10u to=10.5u
let standby_10us_uw = -1e6*late_vdd_v*late_vdd_a
echo "standby_10us_uw = $&standby_10us_uw"

* gain of each burst over its last 1 ns
let rf_amplitude = 2*sqrt(2*50*1e-7)
meas tran rms_reference rms v(rf_out) from=3.01e-07 to=3.02e-07
let gain_reference_db = 20*log10(2*rms_reference/(rf_amplitude/sqrt(2)))
echo "gain_reference_db = $&gain_reference_db"
meas tran rms_0ns rms v(rf_out) from=1.1001e-05 to=1.1002e-05
let gain_0ns_db = 20*log10(2*rms_0ns/(rf_amplitude/sqrt(2)))
echo "gain_0ns_db = $&gain_0ns_db"
meas tran rms_10ns rms v(rf_out) from=1.1011e-05 to=1.1012e-05
let gain_10ns_db = 20*log10(2*rms_10ns/(rf_amplitude/sqrt(2)))
echo "gain_10ns_db = $&gain_10ns_db"
meas tran rms_20ns rms v(rf_out) from=1.1021e-05 to=1.1022e-05
let gain_20ns_db = 20*log10(2*rms_20ns/(rf_amplitude/sqrt(2)))
echo "gain_20ns_db = $&gain_20ns_db"
meas tran rms_30ns rms v(rf_out) from=1.1031e-05 to=1.1032e-05
let gain_30ns_db = 20*log10(2*rms_30ns/(rf_amplitude/sqrt(2)))
echo "gain_30ns_db = $&gain_30ns_db"
meas tran rms_40ns rms v(rf_out) from=1.1041e-05 to=1.1042e-05
let gain_40ns_db = 20*log10(2*rms_40ns/(rf_amplitude/sqrt(2)))
echo "gain_40ns_db = $&gain_40ns_db"
meas tran rms_50ns rms v(rf_out) from=1.1051e-05 to=1.1052e-05
let gain_50ns_db = 20*log10(2*rms_50ns/(rf_amplitude/sqrt(2)))
echo "gain_50ns_db = $&gain_50ns_db"
meas tran rms_75ns rms v(rf_out) from=1.1076e-05 to=1.1077e-05
let gain_75ns_db = 20*log10(2*rms_75ns/(rf_amplitude/sqrt(2)))
echo "gain_75ns_db = $&gain_75ns_db"
meas tran rms_100ns rms v(rf_out) from=1.1101e-05 to=1.1102e-05
let gain_100ns_db = 20*log10(2*rms_100ns/(rf_amplitude/sqrt(2)))
echo "gain_100ns_db = $&gain_100ns_db"
meas tran rms_150ns rms v(rf_out) from=1.1151e-05 to=1.1152e-05
let gain_150ns_db = 20*log10(2*rms_150ns/(rf_amplitude/sqrt(2)))
echo "gain_150ns_db = $&gain_150ns_db"
meas tran rms_200ns rms v(rf_out) from=1.1201e-05 to=1.1202e-05
let gain_200ns_db = 20*log10(2*rms_200ns/(rf_amplitude/sqrt(2)))
echo "gain_200ns_db = $&gain_200ns_db"
meas tran rms_300ns rms v(rf_out) from=1.1301e-05 to=1.1302e-05
let gain_300ns_db = 20*log10(2*rms_300ns/(rf_amplitude/sqrt(2)))
echo "gain_300ns_db = $&gain_300ns_db"
meas tran rms_settled rms v(rf_out) from=2.1001e-05 to=2.1002e-05
let gain_settled_db = 20*log10(2*rms_settled/(rf_amplitude/sqrt(2)))
echo "gain_settled_db = $&gain_settled_db"

* standby, settled
alterparam sleep_hold = 1
reset
op
let standby_vdd_uw = -1e6*v(vdd)*i(vvdd)
let standby_logic_uw = -1e6*v(vdd_logic)*i(vvdd_logic)
let standby_power_uw = standby_vdd_uw + standby_logic_uw
echo "standby_vdd_uw = $&standby_vdd_uw"
echo "standby_logic_uw = $&standby_logic_uw"
let standby_core_ua = -1e6*i(l.xgoolna.xlp.lseries)
echo "standby_power_uw = $&standby_power_uw"
echo "standby_core_ua = $&standby_core_ua"
.endc

.end
