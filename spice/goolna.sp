.include coil.sp

.subckt goolna_analog rf_in rf_out vdd vdd_logic vss iref cmp iref_ok code0 code1 code2 code3 code4 code5 done sleep

* input match, outside the drawn core
* The drawn core's input has about 23 ohm of real part at 60 GHz, so xcin and xlb
* step the 50 ohm source down to it.
xcin rf_in vss cap_cmim w=5.1u l=5.1u $ 40 fF
xlb rf_in base coil l=155p
xle emitter vss coil l=38p $ about 4 pH of it is the core's emitter bus

* output match, centred on the extracted collector at slow_hot
xls collector tank coil l=210p $ about 3 pH of it is the core's collector bar
xlp tank vdd coil l=155p

xcore base emitter collector tank rf_out vbias replica_bias replica divider vdd vss lna_core
xdac code0 code1 code2 code3 code4 code5 done sleep nref vbias replica_bias divider vdd vdd_logic vss bias_dac
xcmp iref replica nref cmp iref_ok sleep vdd vdd_logic vss comparator

.ends goolna_analog

.subckt goolna rf_in rf_out vdd vdd_logic vss iref clk pgood standby code0 code1 code2 code3 code4 code5 done

xanalog rf_in rf_out vdd vdd_logic vss iref cmp iref_ok code0 code1 code2 code3 code4 code5 done sleep goolna_analog

* logic inputs
abridge_in [clk pgood standby cmp iref_ok] [clk_logic pgood_logic standby_logic cmp_logic iref_ok_logic] logic_input
* one threshold, so a slow edge never reaches the logic as unknown
.model logic_input adc_bridge in_low={vdd_logic/2} in_high={vdd_logic/2}

* search, run in Icarus
asearch [clk_logic pgood_logic standby_logic cmp_logic iref_ok_logic]
+ [code5_logic code4_logic code3_logic code2_logic code1_logic code0_logic done_logic sleep_logic] sar_ctrl_logic
.model sar_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl.vvp"]

* logic outputs
abridge_out [code0_logic code1_logic code2_logic code3_logic code4_logic code5_logic done_logic sleep_logic]
+ [code0_drive code1_drive code2_drive code3_drive code4_drive code5_drive done_drive sleep_drive] logic_output
.model logic_output dac_bridge out_low=0 out_high={vdd_logic} out_undef={vdd_logic/2} t_rise=100p t_fall=100p
xrcode0 code0_drive code0 vss rppd w=0.5u l=2u b=0 $ about 1 kohm, a small flop's output
xrcode1 code1_drive code1 vss rppd w=0.5u l=2u b=0
xrcode2 code2_drive code2 vss rppd w=0.5u l=2u b=0
xrcode3 code3_drive code3 vss rppd w=0.5u l=2u b=0
xrcode4 code4_drive code4 vss rppd w=0.5u l=2u b=0
xrcode5 code5_drive code5 vss rppd w=0.5u l=2u b=0
xrdone done_drive done vss rppd w=0.5u l=2u b=0
xrsleep sleep_drive sleep vss rppd w=0.5u l=2u b=0
xwcode0 code0 vss cparasitic c=2f
xwcode1 code1 vss cparasitic c=2f
xwcode2 code2 vss cparasitic c=2f
xwcode3 code3 vss cparasitic c=2f
xwcode4 code4 vss cparasitic c=2f
xwcode5 code5 vss cparasitic c=2f
xwdone done vss cparasitic c=2f
xwsleep sleep vss cparasitic c=2f

.ends goolna
