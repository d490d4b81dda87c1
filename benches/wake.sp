goolna standby: the search latches, and standby comes and goes through sar_ctrl

.include ../spice/goolna.sp
.include stimulus.inc

* pgood 3 us after the rails; standby from 12 us, about 1 us after the latch, until its fall
* crosses half the rail at 13.014 us, 1 ns after the clock's edge at 13.013 us
.param pgood_time=8u standby_at=4u standby_length=1.0135u

* no rf: the stimulus's tone never starts
.param rf_amplitude={2*sqrt(2*50*1e-7)} rf_start=1

xgoolna rf_in rf_out vdd vdd_logic 0 iref clk pgood standby code0 code1 code2 code3 code4 code5 done goolna

.save v(vdd_logic) v(done) v(standby) v(xgoolna.sleep) v(code0) v(code1) v(code2) v(code3)
.save v(code4) v(code5)

* The extracted core's coupling capacitors fill SPARSE's factors, so the transient runs on KLU.
.options klu

.end
