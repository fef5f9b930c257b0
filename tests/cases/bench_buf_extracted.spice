* mcml_buf_1 extracted from its own layout by make extract, devices only
* the parasitic capacitors and floating resistors are left out
.subckt mcml_buf_1 A A_N Y Y_N VBN VCC VSS
X0 tail A Y_N VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X1 tail A_N Y VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 gate_yn net_23_0_45 VSS rhigh l=5.8u w=0.5u
X3 net_15_8_6_68 net_15_0_45 VSS rhigh l=5.8u w=0.5u
X4 VCC net_18_2_0_45 VSS rhigh l=5.8u w=0.5u
X5 Y_N A tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X6 VSS VBN tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X7 tail VBN VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X8 net_12_6_6_68 net_11_8_0_45 VSS rhigh l=5.8u w=0.5u
X9 tail A Y_N VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X10 VSS VBN tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X11 net_12_6_6_68 net_13_4_0_45 VSS rhigh l=5.8u w=0.5u
X12 tail VBN VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X13 Y VBN VSS VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X14 VSS VBN tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X15 tail VBN VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X16 net_22_2_6_68 net_21_4_0_45 VSS rhigh l=5.8u w=0.5u
X17 net_15_8_6_68 net_16_6_0_45 VSS rhigh l=5.8u w=0.5u
X18 net_19_6_68 net_18_2_0_45 VSS rhigh l=5.8u w=0.5u
X19 VSS VBN tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X20 VCC gate_yn Y_N VSS sg13_lv_nmos ad=0.238p pd=2.08u as=0.238p ps=2.08u w=0.7u l=0.13u pre_layout=0
X21 VCC net_16_6_0_45 VSS rhigh l=5.8u w=0.5u
X22 net_19_6_68 net_19_8_0_45 VSS rhigh l=5.8u w=0.5u
X23 gate_y net_11_8_0_45 VSS rhigh l=5.8u w=0.5u
X24 net_14_2_6_68 net_13_4_0_45 VSS rhigh l=5.8u w=0.5u
X25 Y gate_y VCC VSS sg13_lv_nmos ad=0.238p pd=2.08u as=0.238p ps=2.08u w=0.7u l=0.13u pre_layout=0
X26 VSS VBN tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X27 Y A_N tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X28 tail VBN VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X29 net_20_6_6_68 net_19_8_0_45 VSS rhigh l=5.8u w=0.5u
X30 net_22_2_6_68 net_23_0_45 VSS rhigh l=5.8u w=0.5u
X31 net_14_2_6_68 net_15_0_45 VSS rhigh l=5.8u w=0.5u
X32 tail A_N Y VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X33 VSS VBN Y_N VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X34 Y_N A tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X35 Y A_N tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X36 tail VBN VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X37 net_20_6_6_68 net_21_4_0_45 VSS rhigh l=5.8u w=0.5u
.ends mcml_buf_1
