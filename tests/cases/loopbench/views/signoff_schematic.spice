* The cells of bench loop
* capmult_follow
.subckt capmult_follow g vc
RF g vc 2k
.ends capmult_follow
