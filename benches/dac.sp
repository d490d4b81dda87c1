bias_dac code sweep with the comparator's iref diode and a stand-in for the core's base network

* supplies and reference
vdd vdd 0 {vdd}
vdl vdd_logic 0 {vdd_logic}
iiref vdd iref 20u
riref vdd iref 10meg

* code and done, each through a driver resistance
vc0 d0 0 0
vc1 d1 0 0
vc2 d2 0 0
vc3 d3 0 0
vc4 d4 0 0
vc5 d5 0 0
vdn ddn 0 0
rc0 d0 k0 1k
rc1 d1 k1 1k
rc2 d2 k2 1k
rc3 d3 k3 1k
rc4 d4 k4 1k
rc5 d5 k5 1k
rdn ddn kdn 1k

xdac k0 k1 k2 k3 k4 k5 kdn 0 nref vbias replica_bias divider vdd vdd_logic 0 bias_dac
* cascode divider of the core, awake
rdivider vdd divider 9.6k
xcmp iref replica nref cmp iref_ok 0 vdd vdd_logic 0 comparator

* q2r collector stand-in
ireplica replica 0 4m

* eight core units on vbias and eight replica units on replica_bias, each through its own ru and re
.subckt load_unit vbias collector vss
xq collector base emitter vss npn13G2 Nx=1
xr1 vbias mid vss rppd w=0.5u l=295u b=0
xr2 mid base vss rppd w=0.5u l=19.4u b=0
xre emitter vss vss rppd w=6u l=0.42u b=0
.ends load_unit

vload vbias load 0
vcollector collector 0 0.6
xl1 load collector 0 load_unit
xl2 load collector 0 load_unit
xl3 load collector 0 load_unit
xl4 load collector 0 load_unit
xl5 load collector 0 load_unit
xl6 load collector 0 load_unit
xl7 load collector 0 load_unit
xl8 load collector 0 load_unit
vload_replica replica_bias load_replica 0
xlr1 load_replica collector 0 load_unit
xlr2 load_replica collector 0 load_unit
xlr3 load_replica collector 0 load_unit
xlr4 load_replica collector 0 load_unit
xlr5 load_replica collector 0 load_unit
xlr6 load_replica collector 0 load_unit
xlr7 load_replica collector 0 load_unit
xlr8 load_replica collector 0 load_unit

.control
* Every code is an operating point of its own, so the hbt self-heating has settled.
* The dac current is what reaches vbias: qd's emitter current plus the load's base current.
op
setplot const
let logic_level = op1.v(vdd_logic)
let idac = vector(65)
let vsg_off = vector(65)
let vbias_code = vector(65)
let dump_drop = vector(65)
let vce_qd = vector(65)
let margin = vector(65)
let code = 0
while code < 65
  setplot const
  let bits = code
  if code = 64
    let bits = 32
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
  let idac_now = @q.xdac.xqd.qnpn13g2[ic] + @q.xdac.xqd.qnpn13g2[ib] + i(vload) + i(vload_replica)
  let off0 = v(xdac.c0) - (v(xdac.n0) + v(xdac.b0) + abs(v(xdac.n0) - v(xdac.b0))) / 2
  let off1 = v(xdac.c1) - (v(xdac.n1) + v(xdac.b1) + abs(v(xdac.n1) - v(xdac.b1))) / 2
  let off2 = v(xdac.c2) - (v(xdac.n2) + v(xdac.b2) + abs(v(xdac.n2) - v(xdac.b2))) / 2
  let off3 = v(xdac.c3) - (v(xdac.n3) + v(xdac.b3) + abs(v(xdac.n3) - v(xdac.b3))) / 2
  let off4 = v(xdac.c4) - (v(xdac.n4) + v(xdac.b4) + abs(v(xdac.n4) - v(xdac.b4))) / 2
  let off5 = v(xdac.c5) - (v(xdac.n5) + v(xdac.b5) + abs(v(xdac.n5) - v(xdac.b5))) / 2
  let offh = v(xdac.ch) - (v(xdac.nh) + v(xdac.bh) + abs(v(xdac.nh) - v(xdac.bh))) / 2
  let offs = vector(7)
  let offs[0] = off0
  let offs[1] = off1
  let offs[2] = off2
  let offs[3] = off3
  let offs[4] = off4
  let offs[5] = off5
  let offs[6] = offh
  let sat = vector(8)
  let sat[0] = @n.xdac.xs0.nsg13_lv_pmos[vsat]
  let sat[1] = @n.xdac.xs1.nsg13_lv_pmos[vsat]
  let sat[2] = @n.xdac.xs2.nsg13_lv_pmos[vsat]
  let sat[3] = @n.xdac.xs3.nsg13_lv_pmos[vsat]
  let sat[4] = @n.xdac.xs4.nsg13_lv_pmos[vsat]
  let sat[5] = @n.xdac.xs5.nsg13_lv_pmos[vsat]
  let sat[6] = @n.xdac.xsh.nsg13_lv_pmos[vsat]
  let sat[7] = @n.xdac.xsf.nsg13_lv_pmos[vsat]
  let const.idac[const.code] = idac_now
  let const.vbias_code[const.code] = v(vbias)
  let const.dump_drop[const.code] = v(vbias) - v(xdac.dump)
  let const.vce_qd[const.code] = v(xdac.diode_collector) - v(xdac.diode_emitter)
  let const.vsg_off[const.code] = vecmax(offs)
  let const.margin[const.code] = vecmin(sat)
  let const.code = const.code + 1
end

setplot const
let step = (idac[63] - idac[0]) / 63
let steps = idac[1,63] - idac[0,62]
let i_code0_ua = idac[0] * 1e6
let i_code32_ua = idac[32] * 1e6
let i_code63_ua = idac[63] * 1e6
let step_pct = 100 * step / idac[32]
let half_step_lsb = (idac[64] - idac[32]) / step
let dnl_max_lsb = vecmax(abs(steps / step - 1))
let step_min_lsb = vecmin(steps / step)
let vsg_off_max_v = vecmax(vsg_off)
let vds_margin_code63_v = margin[63]
let vds_margin_min_v = vecmin(margin)
let vbias_code0_v = vbias_code[0]
let vbias_code32_v = vbias_code[32]
let vbias_code63_v = vbias_code[63]
print i_code0_ua i_code32_ua i_code63_ua step_pct half_step_lsb
print dnl_max_lsb step_min_lsb vsg_off_max_v vds_margin_code63_v vds_margin_min_v
print vbias_code0_v vbias_code32_v vbias_code63_v

* qd and the dump diode against the 1 V rule of the cascode
let dump_drop_code32_v = dump_drop[32]
let dump_drop_code63_v = dump_drop[63]
let dump_drop_max_v = vecmax(dump_drop)
let vce_qd_code32_v = vce_qd[32]
let vce_qd_max_v = vecmax(vce_qd)
print dump_drop_code32_v dump_drop_code63_v dump_drop_max_v vce_qd_code32_v vce_qd_max_v
.endc

.end
