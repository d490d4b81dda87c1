.subckt bias_dac code0 code1 code2 code3 code4 code5 done sleep nref vbias replica_bias divider vdd vdd_logic vss

* iref copy and pmos reference
* In standby xns opens the copy, so pref rises to vdd and every source turns off. xnk keeps
* xnr and xns within 1.32 V when pref is up, in standby and without iref.
xnk pref vdd_logic copy_top vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=11.9u ps=23.4u $ follows pref below vdd_logic less a threshold
xns copy_top awake copy_drain vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=11.9u ps=23.4u $ about 20 mV on
xnr copy_drain nref vss vss sg13_lv_nmos w=40u l=16u ng=20 ad=7.6p as=8.2p pd=47.6u ps=52.2u $ 2.5 iref, fingers of the iref diode
xpr pref pref vdd vdd sg13_lv_pmos w=142.8u l=0.7u ng=34 ad=27.13p as=28.39p pd=155.7u ps=164.7u $ 8.5 units, for the copies' higher drain voltage
xcp vdd pref cap_cmim w=18u l=18u $ gate follows vdd

* fixed part, 0.6 i_fixed
xsf vbias pref vdd vdd sg13_lv_pmos w=806.4u l=0.7u ng=192 ad=153.2p as=154.5p pd=879.4u ps=888.4u $ 48 lsb units

* binary sources
* One lsb unit is 4 fingers of 4.2 um by 0.7 um (6.25 uA), in weak inversion so that
* it keeps its current with 0.2 V across it when vbias is highest (slow_hot, code 63).
xs0 c0 pref vdd vdd sg13_lv_pmos w=16.8u l=0.7u ng=4 ad=3.192p as=4.452p pd=18.32u ps=27.32u $ 1 unit
xs1 c1 pref vdd vdd sg13_lv_pmos w=33.6u l=0.7u ng=8 ad=6.384p as=7.644p pd=36.64u ps=45.64u $ 2 units
xs2 c2 pref vdd vdd sg13_lv_pmos w=67.2u l=0.7u ng=16 ad=12.77p as=14.03p pd=73.28u ps=82.28u $ 4 units
xs3 c3 pref vdd vdd sg13_lv_pmos w=134.4u l=0.7u ng=32 ad=25.54p as=26.8p pd=146.6u ps=155.6u $ 8 units
xs4 c4 pref vdd vdd sg13_lv_pmos w=268.8u l=0.7u ng=64 ad=51.07p as=52.33p pd=293.1u ps=302.1u $ 16 units
xs5 c5 pref vdd vdd sg13_lv_pmos w=537.6u l=0.7u ng=128 ad=102.1p as=103.4p pd=586.2u ps=595.2u $ 32 units
xsh ch pref vdd vdd sg13_lv_pmos w=8.4u l=0.7u ng=2 ad=1.596p as=2.856p pd=9.16u ps=18.16u $ half unit

* switch pairs
* Each pair sits in its own well at the common node, so the gate at 0 V never sees
* the 1.575 V rail through the bulk. Widths give about 20 mV on at slow_hot.
xo0 vbias n0 c0 c0 sg13_lv_pmos w=1u l=0.15u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 1 um per unit
xd0 dump b0 c0 c0 sg13_lv_pmos w=1u l=0.15u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as xo0
xo1 vbias n1 c1 c1 sg13_lv_pmos w=2u l=0.15u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 1 um per unit
xd1 dump b1 c1 c1 sg13_lv_pmos w=2u l=0.15u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xo1
xo2 vbias n2 c2 c2 sg13_lv_pmos w=4u l=0.15u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ 1 um per unit
xd2 dump b2 c2 c2 sg13_lv_pmos w=4u l=0.15u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ as xo2
xo3 vbias n3 c3 c3 sg13_lv_pmos w=8u l=0.15u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u $ 1 um per unit
xd3 dump b3 c3 c3 sg13_lv_pmos w=8u l=0.15u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u $ as xo3
xo4 vbias n4 c4 c4 sg13_lv_pmos w=16u l=0.15u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u $ 1 um per unit
xd4 dump b4 c4 c4 sg13_lv_pmos w=16u l=0.15u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u $ as xo4
xo5 vbias n5 c5 c5 sg13_lv_pmos w=32u l=0.15u ng=16 ad=6.08p as=6.68p pd=38.08u ps=42.68u $ 1 um per unit
xd5 dump b5 c5 c5 sg13_lv_pmos w=32u l=0.15u ng=16 ad=6.08p as=6.68p pd=38.08u ps=42.68u $ as xo5
xoh vbias nh ch ch sg13_lv_pmos w=0.5u l=0.15u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ half of xo0
xdh dump bh ch ch sg13_lv_pmos w=0.5u l=0.15u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as xoh

* switch drivers on vdd_logic
xia0 n0 code0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small load
xja0 n0 code0 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ small load
xib0 b0 n0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xjb0 b0 n0 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xia1 n1 code1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xja1 n1 code1 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xib1 b1 n1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xjb1 b1 n1 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xia2 n2 code2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xja2 n2 code2 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xib2 b2 n2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xjb2 b2 n2 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xia3 n3 code3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xja3 n3 code3 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xib3 b3 n3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xjb3 b3 n3 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xia4 n4 code4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xja4 n4 code4 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xib4 b4 n4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xjb4 b4 n4 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xia5 n5 code5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xja5 n5 code5 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xib5 b5 n5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xjb5 b5 n5 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xiah nh done vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xjah nh done vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xibh bh nh vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xjbh bh nh vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* sleep, inverted for the nmos switches
xisl awake sleep vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small load
xjsl awake sleep vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ small load

* cascode divider foot
* In standby the foot rises to vdd with the cascode base, so xdk holds xds's drain below
* vdd_logic and each device sees at most about 0.9 V.
xdk divider vdd_logic divider_foot vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=4.4p pd=23.8u ps=28.4u $ 156 uA, about 30 ohm on
xds divider_foot awake vss vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=4.4p pd=23.8u ps=28.4u $ as xdk

* diode hbt qd, one core unit at the core's density
* Ru's drop from the base current puts vbias above 1.1 V at slow_hot, so xrqdc takes the
* collector down by the same order and Qd's Vce stays under 1 V.
xqd diode_collector diode_base diode_emitter vss npn13G2 Nx=1
xrqdc vbias diode_collector vss rppd w=2u l=2.8u b=0 $ about 410 ohm, 0.2 V at 0.5 mA
xrqd1 vbias diode_feed vss rppd w=0.5u l=295.04u b=0 $ ru, 150 kohm part
xrqd2 diode_feed diode_base vss rppd w=0.5u l=19.415u b=0 $ ru, 10 kohm at the base
xrqde diode_emitter vss vss rppd w=6.66u l=0.5u b=0 $ re, 30 ohm

* dump diode
* A copy of the qd unit, so the dump node tracks vbias over process, supply and
* temperature. It carries only the off sources' current, so it sits 0.06 to 0.60 V below
* vbias, most at slow_hot and code 63. A source's drain moves by that much when its bit
* switches, and the steps still stay within 0.13 of an lsb of each other.
xqx dump_collector dump_base dump_emitter vss npn13G2 Nx=1
xrqxc dump dump_collector vss rppd w=2u l=2.8u b=0 $ as qd
xrqx1 dump dump_feed vss rppd w=0.5u l=295.04u b=0 $ as qd
xrqx2 dump_feed dump_base vss rppd w=0.5u l=19.415u b=0 $ as qd
xrqxe dump_emitter vss vss rppd w=6.66u l=0.5u b=0 $ as qd

* replica feed, cut once done is high
* The replica draws 4 mA only while the search runs. xrs is wide so that the replica's base
* currents drop well under a millivolt across it. Off, its gate sits at vdd_logic, at most about
* 0.15 V below vbias, and xrp holds the replica's bases at ground.
xrs replica_bias done vbias vbias sg13_lv_pmos w=200u l=0.13u ng=20 ad=38p as=41.8p pd=207.6u ps=228.4u $ under 20 ohm on
xrp replica_bias done vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* vbias bypass
xcb vbias vss cap_cmim w=26u l=26u $ 1 pF, about 1 ns with qd

* wire loads
xwire_vbias vbias vss cparasitic c=20f
xwire_replica_bias replica_bias vss cparasitic c=10f
xwire_nref nref vss cparasitic c=10f
xwire_pref pref vss cparasitic c=20f
xwire_dump dump vss cparasitic c=10f
xwire_divider divider vss cparasitic c=10f

.ends bias_dac
