goolna bias_dac: mean step, the step at mid-scale and the half-step cell

vdd vdd 0 {vdd}
vdl vdd_logic 0 {vdd_logic}
iiref vdd iref 20u

vc0 k0 0 0
vc1 k1 0 0
vc2 k2 0 0
vc3 k3 0 0
vc4 k4 0 0
vc5 k5 0 0
vdn kdn 0 0

xdac k0 k1 k2 k3 k4 k5 kdn 0 nref vbias replica_bias divider vdd vdd_logic 0 bias_dac
* cascode divider of the core, awake
rdivider vdd divider 9.6k
xcmp iref replica nref cmp iref_ok 0 vdd vdd_logic 0 comparator
ireplica replica 0 4m

.control
set num_threads=1

* The dac's whole current ends in qd. The twelve base currents of the core and
* replica are left out, which moves vbias by about half a millivolt.
op
setplot const
let logic_level = op1.v(vdd_logic)
let codes = vector(5)
let codes[0] = 0
let codes[1] = 31
let codes[2] = 32
let codes[3] = 63
let codes[4] = 32
let idac = vector(5)
let index = 0
while index < 5
  setplot const
  let bits = codes[index]
  if index = 4
    alter vdn dc = $&logic_level
  end
  let level = logic_level * (floor(bits / 1) - 2 * floor(bits / 2))
  alter vc0 dc = $&level
  let level = logic_level * (floor(bits / 2) - 2 * floor(bits / 4))
  alter vc1 dc = $&level
  let level = logic_level * (floor(bits / 4) - 2 * floor(bits / 8))
  alter vc2 dc = $&level
  let level = logic_level * (floor(bits / 8) - 2 * floor(bits / 16))
  alter vc3 dc = $&level
  let level = logic_level * (floor(bits / 16) - 2 * floor(bits / 32))
  alter vc4 dc = $&level
  let level = logic_level * (floor(bits / 32) - 2 * floor(bits / 64))
  alter vc5 dc = $&level
  op
  let const.idac[const.index] = @q.xdac.xqd.qnpn13g2[ic] + @q.xdac.xqd.qnpn13g2[ib]
  let const.index = const.index + 1
end

setplot const
let step = (idac[3] - idac[0]) / 63
let step_pct = 100 * step / idac[2]
let mid_step_lsb = (idac[2] - idac[1]) / step
let half_step_lsb = (idac[4] - idac[2]) / step
print step_pct mid_step_lsb half_step_lsb
.endc

.end
