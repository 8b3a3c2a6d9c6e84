* two follower units of the kit, gates on g
.subckt follower_row g x vc vr
XM1 x g vc vc sg13_lv_nmos w=10u l=4u ng=2
XMR x g vr vr sg13_lv_nmos w=10u l=4u ng=2
.ends follower_row
