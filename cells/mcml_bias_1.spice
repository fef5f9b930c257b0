* mcml_bias_1: replica-bias generator, servoes VBN so that every cell on the track keeps the specified swing
.subckt mcml_bias_1 VBN VREF VCC VSS

* high replica, an off load at bleed current, quarter size
Xload_h VCC gate_h high VSS sg13_lv_nmos w=0.57u l=0.66u ng=1
Xr_h gate_h VCC VSS rhigh w=0.5u l=0.67u b=0
Xbleed_h high VBN VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1

* low replica, the conducting half of the buffer at quarter size; the two set the
* sense replica's input levels only
Xload_l VCC gate_l low VSS sg13_lv_nmos w=0.57u l=0.66u ng=1
Xr_l gate_l VCC VSS rhigh w=0.5u l=0.67u b=0
Xbleed_l low VBN VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
Xpair low high tail VSS sg13_lv_nmos w=2u l=0.13u ng=1
Xtail tail VBN VSS VSS sg13_lv_nmos w=5u l=0.5u ng=5

* sense replica, a whole buffer at half size driven from the two replicas, so that
* its outputs carry the off device's leakage like a stage in a settled chain
Xload_sh VCC gate_sh sense_h VSS sg13_lv_nmos w=1.14u l=0.66u ng=2
Xr_sh gate_sh VCC VSS rhigh w=0.5u l=0.67u b=0
Xload_sl VCC gate_sl sense_l VSS sg13_lv_nmos w=1.14u l=0.66u ng=2
Xr_sl gate_sl VCC VSS rhigh w=0.5u l=0.67u b=0
Xbleed_sh sense_h VBN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
Xbleed_sl sense_l VBN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
Xpair_sl sense_l high sense_tail VSS sg13_lv_nmos w=4u l=0.13u ng=2
Xpair_sh sense_h low sense_tail VSS sg13_lv_nmos w=4u l=0.13u ng=2
Xtail_s sense_tail VBN VSS VSS sg13_lv_nmos w=10u l=0.5u ng=5

* reference current VREF / r1, mirrored into rref above the sense replica's low output and taken back below it
Xvi mirror gate_vi source VSS sg13_lv_nmos w=20u l=1u ng=5
Xr1_0 source r1_1 VSS rppd w=0.5u l=5.75u b=0
Xr1_1 r1_1 r1_2 VSS rppd w=0.5u l=5.75u b=0
Xr1_2 r1_2 r1_3 VSS rppd w=0.5u l=5.75u b=0
Xr1_3 r1_3 r1_4 VSS rppd w=0.5u l=5.75u b=0
Xr1_4 r1_4 r1_5 VSS rppd w=0.5u l=5.75u b=0
Xr1_5 r1_5 r1_6 VSS rppd w=0.5u l=5.75u b=0
Xr1_6 r1_6 r1_7 VSS rppd w=0.5u l=5.75u b=0
Xr1_7 r1_7 r1_8 VSS rppd w=0.5u l=5.75u b=0
Xr1_8 r1_8 r1_9 VSS rppd w=0.5u l=5.75u b=0
Xr1_9 r1_9 r1_10 VSS rppd w=0.5u l=5.75u b=0
Xr1_10 r1_10 r1_11 VSS rppd w=0.5u l=5.75u b=0
Xr1_11 r1_11 r1_12 VSS rppd w=0.5u l=5.75u b=0
Xr1_12 r1_12 r1_13 VSS rppd w=0.5u l=5.75u b=0
Xr1_13 r1_13 r1_14 VSS rppd w=0.5u l=5.75u b=0
Xr1_14 r1_14 r1_15 VSS rppd w=0.5u l=5.75u b=0
Xr1_15 r1_15 r1_16 VSS rppd w=0.5u l=5.75u b=0
Xr1_16 r1_16 r1_17 VSS rppd w=0.5u l=5.75u b=0
Xr1_17 r1_17 r1_18 VSS rppd w=0.5u l=5.75u b=0
Xr1_18 r1_18 r1_19 VSS rppd w=0.5u l=5.75u b=0
Xr1_19 r1_19 r1_20 VSS rppd w=0.5u l=5.75u b=0
Xr1_20 r1_20 r1_21 VSS rppd w=0.5u l=5.75u b=0
Xr1_21 r1_21 r1_22 VSS rppd w=0.5u l=5.75u b=0
Xr1_22 r1_22 r1_23 VSS rppd w=0.5u l=5.75u b=0
Xr1_23 r1_23 r1_24 VSS rppd w=0.5u l=5.75u b=0
Xr1_24 r1_24 r1_25 VSS rppd w=0.5u l=5.75u b=0
Xr1_25 r1_25 r1_26 VSS rppd w=0.5u l=5.75u b=0
Xr1_26 r1_26 r1_27 VSS rppd w=0.5u l=5.75u b=0
Xr1_27 r1_27 r1_28 VSS rppd w=0.5u l=5.75u b=0
Xr1_28 r1_28 r1_29 VSS rppd w=0.5u l=5.75u b=0
Xr1_29 r1_29 VSS VSS rppd w=0.5u l=5.75u b=0
Xmirror mirror mirror VCC VCC sg13_lv_pmos w=16u l=4u ng=4
Xinject shift mirror VCC VCC sg13_lv_pmos w=16u l=4u ng=4
Xrref_0 shift rref_1 VSS rppd w=0.5u l=5.75u b=0
Xrref_1 rref_1 rref_2 VSS rppd w=0.5u l=5.75u b=0
Xrref_2 rref_2 rref_3 VSS rppd w=0.5u l=5.75u b=0
Xrref_3 rref_3 rref_4 VSS rppd w=0.5u l=5.75u b=0
Xrref_4 rref_4 rref_5 VSS rppd w=0.5u l=5.75u b=0
Xrref_5 rref_5 rref_6 VSS rppd w=0.5u l=5.75u b=0
Xrref_6 rref_6 rref_7 VSS rppd w=0.5u l=5.75u b=0
Xrref_7 rref_7 rref_8 VSS rppd w=0.5u l=5.75u b=0
Xrref_8 rref_8 rref_9 VSS rppd w=0.5u l=5.75u b=0
Xrref_9 rref_9 rref_10 VSS rppd w=0.5u l=5.75u b=0
Xrref_10 rref_10 rref_11 VSS rppd w=0.5u l=5.75u b=0
Xrref_11 rref_11 sense_l VSS rppd w=0.5u l=5.75u b=0
Xreturn_p return mirror VCC VCC sg13_lv_pmos w=16u l=4u ng=4
* the return output is narrower than its diode, so that with the tails off it takes less than Xinject gives
Xreturn_d return return VSS VSS sg13_lv_nmos w=2u l=4u ng=1
Xreturn sense_l return VSS VSS sg13_lv_nmos w=1.7u l=4u ng=1

* reference amplifier, holds source at VREF
Xref_p ref_d VREF ref_tail VCC sg13_lv_pmos w=8u l=1u ng=4
Xref_n gate_vi source ref_tail VCC sg13_lv_pmos w=8u l=1u ng=4
Xref_tail ref_tail pbias VCC VCC sg13_lv_pmos w=4u l=2u ng=2
Xref_ld ref_d ref_d VSS VSS sg13_lv_nmos w=2u l=8u ng=1
Xref_lo gate_vi ref_d VSS VSS sg13_lv_nmos w=2u l=8u ng=1

* amplifier bias
Xrb_0 VCC rb_1 VSS rhigh w=0.5u l=5.75u b=0
Xrb_1 rb_1 rb_2 VSS rhigh w=0.5u l=5.75u b=0
Xrb_2 rb_2 rb_3 VSS rhigh w=0.5u l=5.75u b=0
Xrb_3 rb_3 rb_4 VSS rhigh w=0.5u l=5.75u b=0
Xrb_4 rb_4 rb_5 VSS rhigh w=0.5u l=5.75u b=0
Xrb_5 rb_5 rb_6 VSS rhigh w=0.5u l=5.75u b=0
Xrb_6 rb_6 bias VSS rhigh w=0.5u l=5.75u b=0
Xnb bias bias VSS VSS sg13_lv_nmos w=4u l=2u ng=4
Xnb_p pbias bias VSS VSS sg13_lv_nmos w=4u l=2u ng=4
Xpb pbias pbias VCC VCC sg13_lv_pmos w=4u l=2u ng=2
* cascode bias, lower than pbias so that no cascode sees more than 1.5 V when its mirror side
* turns on again after the amplifier has been driven to one side
Xnb_c pcas bias VSS VSS sg13_lv_nmos w=1u l=2u ng=1
Xpc pcas pcas VCC VCC sg13_lv_pmos w=0.5u l=3u ng=1

* error amplifier, shift against sense_h, each side mirrored onto VBN through a cascode
Xamp_p amp_p shift amp_tail VSS sg13_lv_nmos w=8u l=1u ng=4
Xamp_n amp_n sense_h amp_tail VSS sg13_lv_nmos w=8u l=1u ng=4
Xamp_tail amp_tail bias VSS VSS sg13_lv_nmos w=4u l=8u ng=2
Xamp_pd amp_p amp_p VCC VCC sg13_lv_pmos w=4u l=1u ng=4
Xamp_nd amp_n amp_n VCC VCC sg13_lv_pmos w=4u l=1u ng=4
Xup pull_top amp_p VCC VCC sg13_lv_pmos w=4u l=1u ng=4
Xup_cascode pull pcas pull_top VCC sg13_lv_pmos w=2u l=0.5u ng=1

Xdown down_top amp_n VCC VCC sg13_lv_pmos w=4u l=1u ng=4
Xdown_cascode sink pcas down_top VCC sg13_lv_pmos w=2u l=0.5u ng=1
* the hold is 1.5 % narrower than its diode, which centres the offset that its drain at VBN
* gives against the diode's VGS over the corners
Xsink sink sink VSS VSS sg13_lv_nmos w=4u l=4u ng=1
Xhold VBN sink VSS VSS sg13_lv_nmos w=3.94u l=4u ng=1

* clamp, VBN stays below gate_vi less one threshold, under the fold-back of the replica difference
Xclamp pull gate_vi VBN VSS sg13_lv_nmos w=2.6u l=2.6u ng=1

* start-up: with VREF absent, sub stands in for it at source and at the clamp
Xsub_p sub pbias VCC VCC sg13_lv_pmos w=0.5u l=4u ng=1
Xsub_d sub sub bias VSS sg13_lv_nmos w=1u l=0.5u ng=1
Xsub mirror sub source VSS sg13_lv_nmos w=8u l=0.5u ng=4
Xclamp_sub pull sub VBN VSS sg13_lv_nmos w=2.6u l=2.6u ng=1

* catch, holds pull within a threshold of VBN while a clamp stops the pull-up, and turns
* what it draws into a sink on VBN, which sets the clamp's current
Xcatch caught VBN pull VCC sg13_lv_pmos w=0.5u l=1u ng=1
Xcaught caught caught VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1
Xcatch_sink VBN caught VSS VSS sg13_lv_nmos w=1.5u l=4u ng=1

* loop compensation
Xcomp VSS VBN VSS VSS sg13_lv_nmos w=8u l=16u ng=2
Xcomp2 VSS VBN VSS VSS sg13_lv_nmos w=4u l=16u ng=1
.ends mcml_bias_1
