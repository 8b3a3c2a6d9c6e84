* capmult_followers: written by dowse.cells.followers from designs/capmult_m9.toml, do not edit
.subckt capmult_followers g x xr vc s2 vr bw VDD VSS
XM2_1 x g s2 bw sg13_lv_nmos w=2u l=2u ng=1
XM2_2 x g s2 bw sg13_lv_nmos w=2u l=2u ng=1
XM2_3 x g s2 bw sg13_lv_nmos w=2u l=2u ng=1
XM2_4 x g s2 bw sg13_lv_nmos w=2u l=2u ng=1
XMR xr g vr bw sg13_lv_nmos w=2u l=2u ng=1
XM1 x g vc bw sg13_lv_nmos w=2u l=2u ng=1
XM2_5 x g s2 bw sg13_lv_nmos w=2u l=2u ng=1
XM2_6 x g s2 bw sg13_lv_nmos w=2u l=2u ng=1
XM2_7 x g s2 bw sg13_lv_nmos w=2u l=2u ng=1
XM2_8 x g s2 bw sg13_lv_nmos w=2u l=2u ng=1
XM2_9 x g s2 bw sg13_lv_nmos w=2u l=2u ng=1
.ends capmult_followers
