comparator: inverter input against vdd_logic, and the trip point from slow replica ramps

* supplies and reference
vdd vdd 0 {vdd}
vdl vdd_logic 0 {vdd_logic}
iiref vdd iref_source 20u
riref vdd iref_source 10meg
viref iref_source iref 0

xcmp iref replica nref cmp iref_ok 0 vdd vdd_logic 0 comparator

* q2r collector stand-in: a step to 5 mA for the peaks, then ramps through 4 mA
ireplica replica 0 pwl(0 3m 1u 3m 1.1u 5m 6u 5m 6.1u 3.8m 10u 3.8m 30u 4.2m 50u 3.8m)

* sar_ctrl input stand-in
xload cmp 0 cparasitic c=5f

.control
op
setplot const
let vdd_corner = op1.v(vdd)
let logic_corner = op1.v(vdd_logic)
let inv_peak_low_v = 0
let vdd_logic_low_v = 0
let inv_peak_zero_v = 0
let vdd_logic_zero_v = 0
let offset_pct = 0
let trip_spread_pct = 0

* high rail, low logic rail
alter vdd dc = 1.575
alter vdl dc = 1.08
tran 1n 10u
meas tran peak_low max v(xcmp.z) from=0 to=10u
let const.inv_peak_low_v = peak_low
let const.vdd_logic_low_v = v(vdd_logic)[0]

* high rail, logic rail off
alter vdl dc = 0
tran 1n 10u
meas tran peak_zero max v(xcmp.z) from=0 to=10u
let const.inv_peak_zero_v = peak_zero
let const.vdd_logic_zero_v = v(vdd_logic)[0]

* corner rails, ramp up and down through the trip point
* The ramp moves 20 nA/ns, so the decision time reads each trip late. The spread
* between the two trips is mostly that delay, and it drops out of the offset.
alter vdd dc = $&vdd_corner
alter vdl dc = $&logic_corner
tran 10n 50u
let half = const.logic_corner / 2
meas tran t_up when v(cmp)=$&half rise=1 from=10u to=30u
meas tran t_down when v(cmp)=$&half fall=1 from=30u to=50u
meas tran iref_up find i(viref) at=$&t_up
meas tran iref_down find i(viref) at=$&t_down
let i_up = 3.8m + 0.4m * (t_up - 10u) / 20u
let i_down = 4.2m - 0.4m * (t_down - 30u) / 20u
let const.offset_pct = 100 * ((i_up / iref_up + i_down / iref_down) / 2 / 200 - 1)
let const.trip_spread_pct = 100 * (i_up / iref_up - i_down / iref_down) / 200

setplot const
print inv_peak_low_v vdd_logic_low_v inv_peak_zero_v vdd_logic_zero_v
print offset_pct trip_spread_pct
.endc

.end
