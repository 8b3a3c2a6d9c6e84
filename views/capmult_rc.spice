* capmult_rc: written by dowse.cells.a2 from designs/capmult_m9.toml, do not edit
.subckt capmult_rc s2 VDD VSS
XR s2 mid VSS rppd w=1u l=13.35u
XMC1 VDD mid VDD VDD sg13_lv_pmos w=40u l=8u ng=4
XMC2 VDD mid VDD VDD sg13_lv_pmos w=40u l=8u ng=4
XMC3 VDD mid VDD VDD sg13_lv_pmos w=40u l=8u ng=4
XMC4 VDD mid VDD VDD sg13_lv_pmos w=40u l=8u ng=4
XMC5 VDD mid VDD VDD sg13_lv_pmos w=40u l=8u ng=4
XMC6 VDD mid VDD VDD sg13_lv_pmos w=40u l=8u ng=4
XMC7 VDD mid VDD VDD sg13_lv_pmos w=40u l=8u ng=4
XMC8 VDD mid VDD VDD sg13_lv_pmos w=40u l=8u ng=4
XMC9 VDD mid VDD VDD sg13_lv_pmos w=40u l=8u ng=4
XMC10 VDD mid VDD VDD sg13_lv_pmos w=40u l=8u ng=4
.ends capmult_rc
