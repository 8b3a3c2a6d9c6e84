* capmult_rc: the resistor from s2 to mid, into the gates of ten PMOS devices on VDD
.subckt capmult_rc s2 VDD VSS
XR s2 mid VSS rppd w=1u l=15.295u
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
