goolna standby: the search latches, standby comes and goes through sar_ctrl, then the gain returns

.include ../spice/goolna.sp
.include stimulus.inc

* pgood 3 us after the rails, standby for 3 us once the code is latched
.param pgood_time=8u standby_at=6u standby_length=3u

* -40 dBm available from the 50 ohm source, in 2 ns bursts. The stimulus's own tone never starts,
* so its source holds rf_source at ground and the bursts enter as the Norton current of 50 ohm.
.param rf_amplitude={2*sqrt(2*50*1e-7)} rf_start=1

xgoolna rf_in rf_out vdd vdd_logic 0 iref clk pgood standby code0 code1 code2 code3 code4 code5 done goolna

* The bursts come from a gate that the bench's script writes, timed from the expected fall of sleep.
brf 0 rf_in i = v(gate)*{rf_amplitude/50}*sin(2*pi*60e9*time)

.save v(rf_out) v(vdd) v(vdd_logic) v(done) v(xgoolna.sleep) v(code0) v(code1) v(code2) v(code3)
.save v(code4) v(code5) i(vvdd) i(vvdd_logic)

* The extracted core's coupling capacitors fill SPARSE's factors, so the transient runs on KLU.
.options klu

.end
