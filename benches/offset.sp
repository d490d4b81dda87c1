goolna comparator: input-referred offset from a dc sweep of the replica current

vdd vdd 0 {vdd}
vdl vdd_logic 0 {vdd_logic}
iiref vdd iref_source 20u
viref iref_source iref 0

xcmp iref replica nref cmp iref_ok 0 vdd vdd_logic 0 comparator

* q2r collector stand-in
ireplica replica 0 4m

.control
set num_threads=1

* The trip is where cmp crosses half the logic rail. The target is 200 iref,
* as the replica has the core's eight units.
dc ireplica 3.6m 4.4m 0.2u
let half = v(vdd_logic)[0] / 2
meas dc i_trip when v(cmp)=$&half cross=1
let iref_now = i(viref)[0]
let offset_pct = 100 * (i_trip / (200 * iref_now) - 1)
print offset_pct
.endc

.end
