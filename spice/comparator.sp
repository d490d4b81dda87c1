.subckt comparator iref replica nref cmp iref_ok sleep vdd vdd_logic vss

* iref diode and its copies
* xs2's drop at 125 uA moved the trip by 0.6 % through xm2's drain voltage, so xs1 puts the
* same drop in series with xm1, and both copies again see the same drain voltage at the trip.
* Every nmos on nref is made of fingers of 2 um by 16 um, 2.5 uA each at iref.
xs1 iref vdd_logic diode vss sg13_lv_nmos w=2u l=0.13u ng=4 ad=0.38p as=0.53p pd=3.52u ps=5.62u $ xs2 over 6.25, always on
xm1 diode nref vss vss sg13_lv_nmos w=16u l=16u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u $ 256 um2, 0.14 % of offset at one sigma
xrg iref nref vss rppd w=0.5u l=4u b=0 $ gate tie, filters nref
xm2 copy nref vss vss sg13_lv_nmos w=100u l=16u ng=50 ad=19p as=19.6p pd=119u ps=123.6u $ 6.25 iref, see xpa
xs2 x awake copy vss sg13_lv_nmos w=12.5u l=0.13u ng=25 ad=2.375p as=2.5p pd=22.5u ps=25u $ opens xm2 in standby, narrow to keep x quick
xma gate_copy nref vss vss sg13_lv_nmos w=2u l=16u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ iref / 8 through xpa
* Without iref or in standby gc rises towards the replica node, so xak holds xas and xma
* below vdd_logic less a threshold.
xak gc vdd_logic gate_top vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ small current
xas gate_top awake gate_copy vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ small current

* replica diode and its copy
* The diode must stay under about 0.5 V so that Q2r keeps 0.3 V at slow_hot.
* One finger of 1600 um makes the model lose its width scaling, so every wide
* device here is split into fingers of at most 10 um.
* The kit draws each instance's length apart from its area, 2 nm at one sigma,
* which at 0.5 um moved the copy by 0.27 %. Both devices are 1.5 um long.
xpd replica replica vdd vdd sg13_lv_pmos w=9500u l=1.5u ng=950 ad=1805p as=1808p pd=9860u ps=9881u $ 4 mA at 0.48 V slow_hot, 950 fingers
xpc sp replica vdd vdd sg13_lv_pmos w=300u l=1.5u ng=30 ad=57p as=60p pd=311.4u ps=332u $ 30 fingers of xpd, 450 um2

* cascode held at the diode's drain voltage
* xpa drops the cascode's gate-source voltage below the replica node, so sp sits at
* the replica voltage and xpc sees the diode's drain voltage. xpa's iref / 8 also
* flows through xpd. The trip lies at 197.8 iref, 1.1 % low, because the replica's base
* currents leave vbias when it turns off and lift the core by about 8 / beta.
xpk x gc sp sp sg13_lv_pmos w=100u l=0.25u ng=50 ad=19p as=19.6p pd=119u ps=123.6u $ 50 times xpa, at its density
xpa gc gc replica replica sg13_lv_pmos w=2u l=0.25u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ one finger of xpk

* clamp
* x never rises much above nref plus one pmos threshold, about 1.25 V at slow_cold,
* so the nmos drains on it stay inside 1.32 V. It is off at the trip point.
xpx vss nref x x sg13_lv_pmos w=50u l=0.5u ng=5 ad=11p as=11p pd=62.2u ps=62.2u $ takes 0.25 mA under 0.8 V

* pass device and pull-down
* With vdd_logic at zero the pass device leaks from x into z, and the pull-down, wider
* and at low drain voltage, leaks more, so z stays near ground.
xmp x vdd_logic z vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ long, low leakage
xmz z vss vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ off, leaks more than xmp

* threshold stage
* xmq is two fingers of xm1 against a quarter of iref, so it trips with z, and so x,
* at nref. xm2 then sees the drain voltage of xm1, which an inverter threshold
* would miss by up to 0.15 V, about 1.5 % of current.
xmq q z vss vss sg13_lv_nmos w=4u l=16u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ two fingers of xm1
xmb pb_copy nref vss vss sg13_lv_nmos w=4u l=16u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ two fingers of xm1
xbs pb awake pb_copy vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ small current
xpb pb pb vdd_logic vdd_logic sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 8 um2 for matching
xpl q pb vdd_logic vdd_logic sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as xpb

* x held at nref in standby
* With xm2 open, x would drift down on leakage while sp and gc rise towards vdd, and xpk
* would see more than 1.32 V. At nref the clamp stays off and the switch carries only nanoamps.
xxh x sleep nref vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small load on x

* q held low in standby, where xpl and xmq are both off
xqs q sleep vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small load

* output inverter
xn2 cmp q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the logic
xp2 cmp q vdd_logic vdd_logic sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives the logic

* iref detector
* One finger of xm1 against a weak pmos trips at 18 to 44 % of iref over the corners. The pmos is off in
* standby, where iref must keep flowing, so the output stays high.
xmo sense nref vss vss sg13_lv_nmos w=2u l=16u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ iref / 8
xpo sense sleep vdd_logic vdd_logic sg13_lv_pmos w=0.5u l=20u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ long, so iref_ok rises below half of iref
xno iref_ok sense vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives the logic
xpn iref_ok sense vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the logic

* sleep, inverted for the nmos switches
xisl awake sleep vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small load
xjsl awake sleep vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ small load

* wire loads
xwire_replica replica vss cparasitic c=20f
xwire_nref nref vss cparasitic c=20f
xwire_x x vss cparasitic c=5f
xwire_cmp cmp vss cparasitic c=10f
xwire_iref_ok iref_ok vss cparasitic c=10f

.ends comparator
