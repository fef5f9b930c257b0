rppd spread of the swing reference, one cornerRES section a session
* run once each with res_typ, res_wcs and res_bcs on the line below
.lib cornerRES.lib res_typ

* iref from the spec, rref drawn for 0.30 V at res_typ, 27 C
vsense ref_in ref 0
iref 0 ref_in 20u
xrref ref 0 0 rppd w=1u l=58.1u b=0

* iref made as 0.30 V across a matching rppd
vset set_top 0 0.30
vcopy set_top set_bot 0
xrset set_bot 0 0 rppd w=1u l=58.1u b=0
fcopy 0 twin vcopy 1
xrtwin twin 0 0 rppd w=1u l=58.1u b=0

.control
foreach t -40 27 125 150
  option temp=$t
  op
  let r_ohm = v(ref)/i(vsense)
  let iref_matched = i(vcopy)
  echo "temp = $t"
  echo "r_ohm = $&r_ohm"
  echo "swing_fixed_iref = $&v(ref)"
  echo "iref_matched = $&iref_matched"
  echo "swing_matched = $&v(twin)"
end
.endc

.end
