goolna: supply ramp, bias trim by the search, then a 60 GHz burst

.include ../spice/goolna.sp
.include stimulus.inc

* -40 dBm available from the 50 ohm source
.param rf_amplitude={2*sqrt(2*50*1e-7)}
* The output settles within 0.1 ns of the burst's start, so the burst is read over its second half.
.param rf_start=40.5u rf_length=0.5n
.param settled_start={pgood_time+4u+10u}

* The core collector current is read as the current of Lp, which flows from vdd
* into the tank and so is negative in ngspice's sign.

xgoolna rf_in rf_out vdd vdd_logic 0 iref clk pgood standby code0 code1 code2 code3 code4 code5 done goolna

.save v(pgood) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(rf_out) v(vdd) v(vdd_logic)
.save i(vvdd) i(vvdd_logic) i(viref) l.xgoolna.xanalog.xlp.lseries#branch
.save v(xgoolna.xanalog.replica) v(xgoolna.xanalog.xcore.replica_middle)

* The extracted core's coupling capacitors fill SPARSE's factors about 19 times
* over, so this transient runs on KLU. Decks with .noise stay on SPARSE.
.options klu
.tran 10n {rf_start+rf_length}

* untrimmed, at code 32 before power-good, or before the search starts when iref comes late
.param untrimmed_end={iref_late > 0 ? iref_start+iref_rise+0.7u : pgood_time}
.param untrimmed_length={iref_late > 0 ? 0.5u : 2u}
.meas tran lp_untrimmed avg i(l.xgoolna.xanalog.xlp.lseries) from={untrimmed_end-untrimmed_length} to={untrimmed_end}
.meas tran iref_untrimmed avg i(viref) from={untrimmed_end-untrimmed_length} to={untrimmed_end}
.meas tran untrimmed_error_pct param='100*(-lp_untrimmed/(200*iref_untrimmed) - 1)'

* search
.meas tran pgood_rise when v(pgood)={vdd_logic/2} rise=1
.meas tran done_rise when v(done)={vdd_logic/2} rise=1
.meas tran latch_cycles param='(done_rise - pgood_rise)/50n'

* The replica is cut once done rises, so the Vce of Q2r is read in the settled part of the
* last bit's trial.
.meas tran vce_q2r_search_v avg par('v(xgoolna.xanalog.replica) - v(xgoolna.xanalog.xcore.replica_middle)')
+ from={pgood_time+2.75u} to={pgood_time+2.85u}

* trimmed, with no rf
.meas tran lp_trimmed avg i(l.xgoolna.xanalog.xlp.lseries) from={settled_start} to={rf_start}
.meas tran iref_trimmed avg i(viref) from={settled_start} to={rf_start}
.meas tran trim_error_pct param='100*abs(-lp_trimmed/(200*iref_trimmed) - 1)'
.meas tran power_vdd avg par('-v(vdd)*i(vvdd)') from={settled_start} to={rf_start}
.meas tran power_vdd_logic avg par('-v(vdd_logic)*i(vvdd_logic)') from={settled_start} to={rf_start}
.meas tran power_mw param='1000*(power_vdd + power_vdd_logic)'
.meas tran code0_level avg v(code0) from={settled_start} to={rf_start}
.meas tran code1_level avg v(code1) from={settled_start} to={rf_start}
.meas tran code2_level avg v(code2) from={settled_start} to={rf_start}
.meas tran code3_level avg v(code3) from={settled_start} to={rf_start}
.meas tran code4_level avg v(code4) from={settled_start} to={rf_start}
.meas tran code5_level avg v(code5) from={settled_start} to={rf_start}
.meas tran code param='(code0_level > vdd_logic/2) + 2*(code1_level > vdd_logic/2) + 4*(code2_level > vdd_logic/2) + 8*(code3_level > vdd_logic/2) + 16*(code4_level > vdd_logic/2) + 32*(code5_level > vdd_logic/2)'

* 60 GHz burst, the last half settled
.meas tran rf_out_rms rms v(rf_out) from={rf_start+rf_length/2} to={rf_start+rf_length}
.meas tran gain_db param='20*log10(2*rf_out_rms/(rf_amplitude/sqrt(2)))'

.end
