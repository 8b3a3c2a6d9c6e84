* capmult_rc: two capacitor units on mid, and the resistor from mid to the substrate
.subckt capmult_rc s2 VSS
XC1 s2 mid cap_cmim w=57.735u l=57.735u
XC2 s2 mid cap_cmim w=57.735u l=57.735u
XR mid VSS VSS rppd w=1u l=19u
.ends capmult_rc
