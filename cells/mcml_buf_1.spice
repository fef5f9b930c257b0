* mcml_buf_1: shunt-peaked MCML buffer, Y = A, Y_N = !A
.subckt mcml_buf_1 A A_N Y Y_N VBN VCC VSS

* tail and bleeds
Xtail tail VBN VSS VSS sg13_lv_nmos w=20u l=0.5u ng=10
Xbleed_y Y VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
Xbleed_yn Y_N VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2

* pair
Xpair_a Y_N A tail VSS sg13_lv_nmos w=8u l=0.13u ng=4
Xpair_an Y A_N tail VSS sg13_lv_nmos w=8u l=0.13u ng=4

* active-inductor loads
Xload_y VCC gate_y Y VSS sg13_lv_nmos w=2.28u l=0.66u ng=4
Xload_yn VCC gate_yn Y_N VSS sg13_lv_nmos w=2.28u l=0.66u ng=4

* rbias, one rhigh segment a side
Xr_y1 gate_y VCC VSS rhigh w=0.5u l=0.67u b=0
Xr_yn1 gate_yn VCC VSS rhigh w=0.5u l=0.67u b=0
.ends mcml_buf_1
