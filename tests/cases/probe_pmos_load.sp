thick-oxide pmos load with its gate on vss, tt, 27 C
.lib cornerMOShv.lib mos_tt
.temp 27

vcc vcc 0 1.80

* w = 3.5 um, 0.30 V at 100 uA
xa_ref a_ref 0 vcc vcc sg13_hv_pmos w=3.5u l=0.45u ng=2
ia_ref a_ref 0 100u
xa_on a_on 0 vcc vcc sg13_hv_pmos w=3.5u l=0.45u ng=2
ia_on a_on 0 110u
xa_off a_off 0 vcc vcc sg13_hv_pmos w=3.5u l=0.45u ng=2
ia_off a_off 0 10u

* w = 3.7 um, 0.30 V swing with the bleed
xb_on b_on 0 vcc vcc sg13_hv_pmos w=3.7u l=0.45u ng=2
ib_on b_on 0 110u
xb_off b_off 0 vcc vcc sg13_hv_pmos w=3.7u l=0.45u ng=2
ib_off b_off 0 10u

.control
op
let vgs = v(vcc)
let a_drop_100u = v(vcc) - v(a_ref)
let a_drop_on = v(vcc) - v(a_on)
let a_drop_off = v(vcc) - v(a_off)
let a_swing = a_drop_on - a_drop_off
let a_vgd_off = v(a_off)
let b_drop_on = v(vcc) - v(b_on)
let b_drop_off = v(vcc) - v(b_off)
let b_swing = b_drop_on - b_drop_off
echo "vgs = $&vgs"
echo "a_drop_100u = $&a_drop_100u"
echo "a_drop_on = $&a_drop_on"
echo "a_drop_off = $&a_drop_off"
echo "a_swing = $&a_swing"
echo "a_vgd_off = $&a_vgd_off"
echo "b_drop_on = $&b_drop_on"
echo "b_drop_off = $&b_drop_off"
echo "b_swing = $&b_swing"
.endc

.end
