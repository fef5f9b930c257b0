# supply
spec vcc            1.80    V
spec vcc_min        1.71    V
spec vcc_max        1.89    V
spec vdd            1.20    V
spec vdd_min        1.08    V
spec vdd_max        1.32    V

# bias
spec tail_current   100e-6  A
spec bleed_ratio    0.20    {}
spec tail_ratio_min 0.60    {}
spec tail_ratio_max 1.80    {}

# bias generator
# from the chip's bandgap, referenced to VSS
spec vref           0.60    V
spec vref_tolerance 0.02    {}
# the sense replica; the high and low replicas that drive it are half of it again
spec replica_ratio  2       {}
spec vbn_cells_min  1       {}
spec vbn_cells_max  64      {}
# one mcml_buf_1, extracted, at tt, 27 C: tail and bleed gates, own wiring and Metal3 track; an AC run
# at VBN 0.40 V gives 1.18 times the 91 fF of the 10 % bleed buffer, whose gates were 84 fF of it
spec vbn_cell_cap   108e-15 F
spec clamp_margin   0.020   V
spec vbn_min        0.15    V
spec vbn_max        0.55    V
spec bias_current_max 250e-6 A
spec start_difference_max 0.001 V
spec res_spread_max 0.010   V
# replica difference against the drop across RREF, at every resistor corner
spec replica_offset_max 0.01 {}
# at the servoed current of ss, -40 C, 1.71 V
spec tail_vdsat_max 0.10    V

# swing, single-ended; the differential swing is twice this, peak to peak
spec swing          0.24    V
spec swing_min      0.216   V
spec swing_max      0.264   V
# the buffer on the generator, read where a chain of like cells has settled
spec swing_accuracy 0.03    {}
spec swing_accuracy_typical 0.01 {}

# load and damping
spec load_cap       20e-15  F
# tt value of the full form of (3), chosen by the damping sweep; about 0.7 of it at ss, res_wcs, -40 C
spec zeta           1.12    {}
spec zeta_tolerance 0.20    {}
spec overshoot_max  0.05    {}
spec fit_step       0.020   V

# sizing rules
spec gain_min       3       {}
spec gate_cap_ratio_max 0.25 {}
spec high_margin    0.050   V

# device limits
spec headroom_min   0.050   V
spec device_vmax    1.50    V
spec switch_share_min 0.99  {}
spec phase_margin_min 60    deg

spec temperatures   {-40 27 125 150} C

# corners
corner tt process tt res typ vcc 1.80 temp 27
corner ss process ss res wcs vcc 1.71 temp 125
corner ff process ff res bcs vcc 1.89 temp -40

# template
spec site_name      axp_site {}
spec site_width     0.48    um
spec cell_height    7.56    um
spec rail_layer     Metal1  {}
spec rail_width     0.44    um
spec vbn_layer      Metal3  {}
spec vbn_width      0.50    um
spec vbn_y          1.26    um
spec pin_layer      Metal2  {}
spec pin_pitch      0.48    um
spec pin_offset     0.0     um
spec ptap_policy    strip   {}
spec well_inset     1.0     um
