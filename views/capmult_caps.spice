* capmult_caps: written by dowse.cells.followers from designs/capmult_m9.toml, do not edit
.subckt capmult_caps vc vr VSS
XC1 vc VSS cap_cmim w=57.735u l=57.735u
XC2 vc VSS cap_cmim w=57.735u l=57.735u
XCR1 vr VSS cap_cmim w=57.735u l=57.735u
XCR2 vr VSS cap_cmim w=57.735u l=57.735u
.ends capmult_caps
