.subckt lna_core base emitter collector tank rf_out vbias replica_bias replica divider vdd vss

* input units
* Ru is split so that the body capacitance of its long piece sits 10 kohm away from the RF base.
xcu1 base unit_base1 cap_cmim w=6.5u l=6.5u $ 64 fF, 5 ohm for all eight at 60 GHz, kept small for its plates' capacitance
xrua1 unit_base1 unit_feed1 vss rppd w=0.5u l=19.415u b=0 $ 10 kohm, isolates the long piece
xrub1 unit_feed1 vbias vss rppd w=0.5u l=295.04u b=0 $ 150 kohm, as long as the dac headroom at slow_hot allows
xq1_1 middle unit_base1 unit_emitter1 vss npn13G2 Nx=1 $ 8 units put Rs,opt near 50 ohm at 0.5 mA each
xre1 unit_emitter1 emitter vss rppd w=6.66u l=0.5u b=0 $ 30 ohm, gm Re near 0.6
* units 2 to 8 as unit 1
xcu2 base unit_base2 cap_cmim w=6.5u l=6.5u
xrua2 unit_base2 unit_feed2 vss rppd w=0.5u l=19.415u b=0
xrub2 unit_feed2 vbias vss rppd w=0.5u l=295.04u b=0
xq1_2 middle unit_base2 unit_emitter2 vss npn13G2 Nx=1
xre2 unit_emitter2 emitter vss rppd w=6.66u l=0.5u b=0
xcu3 base unit_base3 cap_cmim w=6.5u l=6.5u
xrua3 unit_base3 unit_feed3 vss rppd w=0.5u l=19.415u b=0
xrub3 unit_feed3 vbias vss rppd w=0.5u l=295.04u b=0
xq1_3 middle unit_base3 unit_emitter3 vss npn13G2 Nx=1
xre3 unit_emitter3 emitter vss rppd w=6.66u l=0.5u b=0
xcu4 base unit_base4 cap_cmim w=6.5u l=6.5u
xrua4 unit_base4 unit_feed4 vss rppd w=0.5u l=19.415u b=0
xrub4 unit_feed4 vbias vss rppd w=0.5u l=295.04u b=0
xq1_4 middle unit_base4 unit_emitter4 vss npn13G2 Nx=1
xre4 unit_emitter4 emitter vss rppd w=6.66u l=0.5u b=0
xcu5 base unit_base5 cap_cmim w=6.5u l=6.5u
xrua5 unit_base5 unit_feed5 vss rppd w=0.5u l=19.415u b=0
xrub5 unit_feed5 vbias vss rppd w=0.5u l=295.04u b=0
xq1_5 middle unit_base5 unit_emitter5 vss npn13G2 Nx=1
xre5 unit_emitter5 emitter vss rppd w=6.66u l=0.5u b=0
xcu6 base unit_base6 cap_cmim w=6.5u l=6.5u
xrua6 unit_base6 unit_feed6 vss rppd w=0.5u l=19.415u b=0
xrub6 unit_feed6 vbias vss rppd w=0.5u l=295.04u b=0
xq1_6 middle unit_base6 unit_emitter6 vss npn13G2 Nx=1
xre6 unit_emitter6 emitter vss rppd w=6.66u l=0.5u b=0
xcu7 base unit_base7 cap_cmim w=6.5u l=6.5u
xrua7 unit_base7 unit_feed7 vss rppd w=0.5u l=19.415u b=0
xrub7 unit_feed7 vbias vss rppd w=0.5u l=295.04u b=0
xq1_7 middle unit_base7 unit_emitter7 vss npn13G2 Nx=1
xre7 unit_emitter7 emitter vss rppd w=6.66u l=0.5u b=0
xcu8 base unit_base8 cap_cmim w=6.5u l=6.5u
xrua8 unit_base8 unit_feed8 vss rppd w=0.5u l=19.415u b=0
xrub8 unit_feed8 vbias vss rppd w=0.5u l=295.04u b=0
xq1_8 middle unit_base8 unit_emitter8 vss npn13G2 Nx=1
xre8 unit_emitter8 emitter vss rppd w=6.66u l=0.5u b=0

* cascode
xq2_1 collector cascode middle vss npn13G2 Nx=1 $ 4 units at 1 mA, half the collector capacitance
xq2_2 collector cascode middle vss npn13G2 Nx=1
xq2_3 collector cascode middle vss npn13G2 Nx=1
xq2_4 collector cascode middle vss npn13G2 Nx=1

* cascode base
xrd1 vdd cascode vss rppd w=2u l=1.21u b=0 $ 191 ohm, k = 0.98
xrd2 cascode divider vss rppd w=0.5u l=18.19u b=0 $ 9.4 kohm, about 6 times the base current at slow_hot
* bias_dac opens the divider's foot in standby, so the cascode base then sits at vdd.
* The bypass is split in three along the cascode bar, so no cascode unit sees much of the bar.
xrdamp1 cascode damp1 vss rppd w=13.333u l=0.5u b=0 $ 15 ohm, three make the 5 ohm that damps the bypass
xcbypass1 damp1 vss cap_cmim w=17.32u l=17.32u $ 0.45 pF, three make 1.35 pF
xrdamp2 cascode damp2 vss rppd w=13.333u l=0.5u b=0
xcbypass2 damp2 vss cap_cmim w=17.32u l=17.32u
xrdamp3 cascode damp3 vss rppd w=13.333u l=0.5u b=0
xcbypass3 damp3 vss cap_cmim w=9.4u l=32u $ 0.45 pF, narrow to fit between xcsupply and xcout

* output and supply
xcout tank rf_out cap_cmim w=30.5u l=30.5u $ 1.4 pF, series element of the output match
xcsupply vdd vss cap_cmim w=40u l=40u $ 2.4 pF, returns Lp at 60 GHz

* middle node clamps
* With no collector current the middle nodes would float up to the cascode base less a
* leakage Vbe, above 1 V across Q1. Each diode then takes a fraction of a microamp
* through Q2, which holds the node near 0.9 V. At the core's working point it takes
* about 0.1 uA of the 4 mA.
* Each diode hangs from its middle node through a resistor, because its gate capacitance
* on the node itself cost 0.88 dB of noise figure at typ.
xrbleed middle clamp vss rppd w=0.5u l=8u b=0 $ about 4 kohm, 2 mV at half a microamp
xbleed clamp clamp vss vss sg13_lv_nmos w=0.15u l=40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long and narrow, 0.3 uA in standby at typ
xrbleedr replica_middle replica_clamp vss rppd w=0.5u l=8u b=0
xbleedr replica_clamp replica_clamp vss vss sg13_lv_nmos w=0.15u l=40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ as xbleed

* replica
* eight units, each as a core unit, fed from replica_bias, which is cut once the code is latched
xrrua1 replica_base1 replica_feed1 vss rppd w=0.5u l=19.415u b=0
xrrub1 replica_feed1 replica_bias vss rppd w=0.5u l=295.04u b=0
xq1r_1 replica_middle replica_base1 replica_emitter1 vss npn13G2 Nx=1
xrre1 replica_emitter1 replica_common vss rppd w=6.66u l=0.5u b=0
xq2r_1 replica cascode replica_middle vss npn13G2 Nx=1
xrrua2 replica_base2 replica_feed2 vss rppd w=0.5u l=19.415u b=0
xrrub2 replica_feed2 replica_bias vss rppd w=0.5u l=295.04u b=0
xq1r_2 replica_middle replica_base2 replica_emitter2 vss npn13G2 Nx=1
xrre2 replica_emitter2 replica_common vss rppd w=6.66u l=0.5u b=0
xq2r_2 replica cascode replica_middle vss npn13G2 Nx=1
xrrua3 replica_base3 replica_feed3 vss rppd w=0.5u l=19.415u b=0
xrrub3 replica_feed3 replica_bias vss rppd w=0.5u l=295.04u b=0
xq1r_3 replica_middle replica_base3 replica_emitter3 vss npn13G2 Nx=1
xrre3 replica_emitter3 replica_common vss rppd w=6.66u l=0.5u b=0
xq2r_3 replica cascode replica_middle vss npn13G2 Nx=1
xrrua4 replica_base4 replica_feed4 vss rppd w=0.5u l=19.415u b=0
xrrub4 replica_feed4 replica_bias vss rppd w=0.5u l=295.04u b=0
xq1r_4 replica_middle replica_base4 replica_emitter4 vss npn13G2 Nx=1
xrre4 replica_emitter4 replica_common vss rppd w=6.66u l=0.5u b=0
xq2r_4 replica cascode replica_middle vss npn13G2 Nx=1
xrrua5 replica_base5 replica_feed5 vss rppd w=0.5u l=19.415u b=0
xrrub5 replica_feed5 replica_bias vss rppd w=0.5u l=295.04u b=0
xq1r_5 replica_middle replica_base5 replica_emitter5 vss npn13G2 Nx=1
xrre5 replica_emitter5 replica_common vss rppd w=6.66u l=0.5u b=0
xq2r_5 replica cascode replica_middle vss npn13G2 Nx=1
xrrua6 replica_base6 replica_feed6 vss rppd w=0.5u l=19.415u b=0
xrrub6 replica_feed6 replica_bias vss rppd w=0.5u l=295.04u b=0
xq1r_6 replica_middle replica_base6 replica_emitter6 vss npn13G2 Nx=1
xrre6 replica_emitter6 replica_common vss rppd w=6.66u l=0.5u b=0
xq2r_6 replica cascode replica_middle vss npn13G2 Nx=1
xrrua7 replica_base7 replica_feed7 vss rppd w=0.5u l=19.415u b=0
xrrub7 replica_feed7 replica_bias vss rppd w=0.5u l=295.04u b=0
xq1r_7 replica_middle replica_base7 replica_emitter7 vss npn13G2 Nx=1
xrre7 replica_emitter7 replica_common vss rppd w=6.66u l=0.5u b=0
xq2r_7 replica cascode replica_middle vss npn13G2 Nx=1
xrrua8 replica_base8 replica_feed8 vss rppd w=0.5u l=19.415u b=0
xrrub8 replica_feed8 replica_bias vss rppd w=0.5u l=295.04u b=0
xq1r_8 replica_middle replica_base8 replica_emitter8 vss npn13G2 Nx=1
xrre8 replica_emitter8 replica_common vss rppd w=6.66u l=0.5u b=0
xq2r_8 replica cascode replica_middle vss npn13G2 Nx=1

* series resistance of the 38 pH emitter coil, which it must follow
* The replica has the core's eight units, so the coil's resistance is not scaled.
* Eight pieces in parallel keep each pad short.
xrle1 replica_common vss vss rppd w=17.4625u l=0.5u b=0 $ 11.4 ohm, eight make 1.43 ohm
xrle2 replica_common vss vss rppd w=17.4625u l=0.5u b=0
xrle3 replica_common vss vss rppd w=17.4625u l=0.5u b=0
xrle4 replica_common vss vss rppd w=17.4625u l=0.5u b=0
xrle5 replica_common vss vss rppd w=17.4625u l=0.5u b=0
xrle6 replica_common vss vss rppd w=17.4625u l=0.5u b=0
xrle7 replica_common vss vss rppd w=17.4625u l=0.5u b=0
xrle8 replica_common vss vss rppd w=17.4625u l=0.5u b=0

.ends lna_core
