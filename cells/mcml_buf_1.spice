* mcml_buf_1: shunt-peaked MCML buffer, Y = A, Y_N = !A
.subckt mcml_buf_1 A A_N Y Y_N VBN VCC VSS

* tail and bleeds
Xtail tail VBN VSS VSS sg13_lv_nmos w=20u l=0.5u ng=10
Xbleed_y Y VBN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
Xbleed_yn Y_N VBN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1

* pair
Xpair_a Y_N A tail VSS sg13_lv_nmos w=8u l=0.13u ng=4
Xpair_an Y A_N tail VSS sg13_lv_nmos w=8u l=0.13u ng=4

* active-inductor loads
Xload_y VCC gate_y Y VSS sg13_lv_nmos w=0.7u l=0.13u ng=1
Xload_yn VCC gate_yn Y_N VSS sg13_lv_nmos w=0.7u l=0.13u ng=1

* rbias, twelve rhigh segments a side
Xr_y1 gate_y r_y1 VSS rhigh w=0.5u l=5.5u b=0
Xr_y2 r_y1 r_y2 VSS rhigh w=0.5u l=5.5u b=0
Xr_y3 r_y2 r_y3 VSS rhigh w=0.5u l=5.5u b=0
Xr_y4 r_y3 r_y4 VSS rhigh w=0.5u l=5.5u b=0
Xr_y5 r_y4 r_y5 VSS rhigh w=0.5u l=5.5u b=0
Xr_y6 r_y5 r_y6 VSS rhigh w=0.5u l=5.5u b=0
Xr_y7 r_y6 r_y7 VSS rhigh w=0.5u l=5.5u b=0
Xr_y8 r_y7 r_y8 VSS rhigh w=0.5u l=5.5u b=0
Xr_y9 r_y8 r_y9 VSS rhigh w=0.5u l=5.5u b=0
Xr_y10 r_y9 r_y10 VSS rhigh w=0.5u l=5.5u b=0
Xr_y11 r_y10 r_y11 VSS rhigh w=0.5u l=5.5u b=0
Xr_y12 r_y11 VCC VSS rhigh w=0.5u l=5.5u b=0
Xr_yn1 gate_yn r_yn1 VSS rhigh w=0.5u l=5.5u b=0
Xr_yn2 r_yn1 r_yn2 VSS rhigh w=0.5u l=5.5u b=0
Xr_yn3 r_yn2 r_yn3 VSS rhigh w=0.5u l=5.5u b=0
Xr_yn4 r_yn3 r_yn4 VSS rhigh w=0.5u l=5.5u b=0
Xr_yn5 r_yn4 r_yn5 VSS rhigh w=0.5u l=5.5u b=0
Xr_yn6 r_yn5 r_yn6 VSS rhigh w=0.5u l=5.5u b=0
Xr_yn7 r_yn6 r_yn7 VSS rhigh w=0.5u l=5.5u b=0
Xr_yn8 r_yn7 r_yn8 VSS rhigh w=0.5u l=5.5u b=0
Xr_yn9 r_yn8 r_yn9 VSS rhigh w=0.5u l=5.5u b=0
Xr_yn10 r_yn9 r_yn10 VSS rhigh w=0.5u l=5.5u b=0
Xr_yn11 r_yn10 r_yn11 VSS rhigh w=0.5u l=5.5u b=0
Xr_yn12 r_yn11 VCC VSS rhigh w=0.5u l=5.5u b=0
.ends mcml_buf_1
