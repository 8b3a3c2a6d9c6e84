* capmult_base, extracted by Magic
.subckt capmult_base vc VSS
C0 vc VSS 10.4p
.ends
