* capmult_rc: written by dowse.cells.a2 from designs/capmult_m9.toml, do not edit
.subckt capmult_rc s2 VSS
XC1 s2 mid cap_cmim w=57.735u l=57.735u
XC2 s2 mid cap_cmim w=57.735u l=57.735u
XR mid VSS VSS rppd w=1u l=34.76u
.ends capmult_rc
