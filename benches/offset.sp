goolna comparator: input-referred offset from a dc sweep of the replica current

vdd vdd 0 {vdd}
vdl vdd_logic 0 {vdd_logic}
iiref vdd iref_source 20u
viref iref_source iref 0

xcmp iref replica nref cmp vdd vdd_logic 0 comparator

* q2r collector stand-in
ireplica replica 0 2m

.control
set num_threads=1

* The trip is where cmp crosses half the logic rail. The target is 100 iref,
* the replica's half of the core's 200 iref.
dc ireplica 1.8m 2.2m 0.1u
let half = v(vdd_logic)[0] / 2
meas dc i_trip when v(cmp)=$&half cross=1
let iref_now = i(viref)[0]
let offset_pct = 100 * (i_trip / (100 * iref_now) - 1)
print offset_pct
.endc

.end
