sar_ctrl through d_cosim against an ideal trim plant, run from the project root after make rtl

* The plant trips when the trimmed current passes code 40.3, so the search must latch 40.
* pgood drops at 9 us, iref_ok is low from 9.5 to 11 us, so the second search waits for iref
* and must latch 40 again. Standby from 16.5 to 17.5 us must keep the code.
.param vdd_logic=1.2

vclk clk_source 0 pulse(0 1.2 12.5n 1n 1n 24n 50n)
rclk clk_source clk 50
vpgood pgood_source 0 pwl(0 0 1u 0 1.001u 1.2 9u 1.2 9.001u 0 10u 0 10.001u 1.2)
rpgood pgood_source pgood 50
viref iref_source 0 pwl(0 1.2 9.5u 1.2 9.501u 0 11u 0 11.001u 1.2)
riref iref_source iref_ok 50
vstandby standby_source 0 pwl(0 0 16.5u 0 16.501u 1.2 17.5u 1.2 17.501u 0)
rstandby standby_source standby 50

* plant: code and the half step of done against a fixed target
bplant level 0 v = v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5) + 0.5*v(done)
rplant level 0 1k
bcmp cmp 0 v = 0.6 + 0.6*tanh(20*(v(level)/1.2 - 40.3))

abridge_in [clk pgood standby cmp iref_ok] [clk_logic pgood_logic standby_logic cmp_logic iref_logic] logic_input
.model logic_input adc_bridge in_low=0.6 in_high=0.6
asearch [clk_logic pgood_logic standby_logic cmp_logic iref_logic]
+ [code5_logic code4_logic code3_logic code2_logic code1_logic code0_logic done_logic sleep_logic] sar_ctrl_logic
.model sar_ctrl_logic d_cosim simulation="ivlng" sim_args=["build/rtl/sar_ctrl.vvp"]
abridge_out [code0_logic code1_logic code2_logic code3_logic code4_logic code5_logic done_logic sleep_logic]
+ [code0 code1 code2 code3 code4 code5 done sleep] logic_output
.model logic_output dac_bridge out_low=0 out_high=1.2 t_rise=100p t_fall=100p

.tran 10n 18.5u

.meas tran code_reset find par('v(level)/1.2') at=0.9u
.meas tran done_reset find v(done) at=0.9u
.meas tran pgood_rise when v(pgood)=0.6 rise=1
.meas tran done_rise when v(done)=0.6 rise=1
.meas tran latch_cycles param='(done_rise - pgood_rise)/50n'
.meas tran code_first find par('v(level)/1.2 - 0.5*v(done)/1.2') at=8.9u
.meas tran code_during_reset find par('v(level)/1.2') at=9.9u
.meas tran done_during_reset find v(done) at=9.9u
.meas tran done_before_iref find v(done) at=10.9u
.meas tran iref_rise when v(iref_ok)=0.6 rise=1
.meas tran done_rise_second when v(done)=0.6 rise=2
.meas tran late_cycles param='(done_rise_second - iref_rise)/50n'
.meas tran code_second find par('v(level)/1.2 - 0.5*v(done)/1.2') at=16.4u
.meas tran sleep_before find v(sleep) at=16.4u
.meas tran sleep_during find v(sleep) at=17.4u
.meas tran code_during_standby find par('v(level)/1.2 - 0.5*v(done)/1.2') at=17.4u
.meas tran done_during_standby find v(done) at=17.4u
.meas tran sleep_after find v(sleep) at=18.4u
.meas tran code_after_standby find par('v(level)/1.2 - 0.5*v(done)/1.2') at=18.4u

.end
