* capmult_follow: written by dowse.cells.followers from a test design, do not edit
.subckt capmult_follow g vc
RF g vc 2k
.ends capmult_follow
