.param ramp_start=1u ramp_time=4u pgood_time=25u
* iref_late above zero switches iref on that long after pgood, over 1 us, against pgood's meaning
.param iref_late=0
.param iref_start={iref_late > 0 ? pgood_time+iref_late : ramp_start}
.param iref_rise={iref_late > 0 ? 1u : ramp_time}

* rails
vvdd vdd_source 0 pwl(0 0 {ramp_start} 0 {ramp_start+ramp_time} {vdd})
rvdd vdd_source vdd 0.1
vvdd_logic vdd_logic_source 0 pwl(0 0 {ramp_start} 0 {ramp_start+ramp_time} {vdd_logic})
rvdd_logic vdd_logic_source vdd_logic 0.1

* reference current, comes up with the rails
iiref 0 iref_source pwl(0 0 {iref_start} 0 {iref_start+iref_rise} 20u)
riref iref_source 0 10meg
viref iref_source iref 0

* 20 MHz clock, free-running from the start
* Icarus sees no pgood edge at time zero, so the search takes its reset state
* (code 32, done low) at the first clock edge, long before the rails move.
vclk clk_source 0 pulse(0 {vdd_logic} 12.5n 1n 1n 24n 50n)
rclk clk_source clk 50

* standby_at above zero raises standby that long after pgood, for standby_length
.param standby_at=0 standby_length=2u
.param standby_start={standby_at > 0 ? pgood_time+standby_at : 1}
vstandby standby_source 0 pwl(0 0 {standby_start} 0 {standby_start+1n} {vdd_logic}
+ {standby_start+standby_length} {vdd_logic} {standby_start+standby_length+1n} 0)
rstandby standby_source standby 50

vpgood pgood_source 0 pwl(0 0 {pgood_time} 0 {pgood_time+1n} {vdd_logic})
rpgood pgood_source pgood 50

* rf ports, the source silent until rf_start
* ngspice sets no breakpoint where a sine starts, so the zero-volt pwl in series
* marks rf_start. Without it the step can span whole periods and see no signal.
vrf rf_source rf_mark dc 0 sin(0 {rf_amplitude} 60g {rf_start})
vrf_mark rf_mark 0 pwl(0 0 {rf_start} 0 {rf_start+1p} 0)
rrf_source rf_source rf_in 50
rrf_load rf_out 0 50
