* capmult_base: written by dowse.cells.followers from a test design, do not edit
.subckt capmult_base vc VSS
CB vc VSS 10p
.ends capmult_base
