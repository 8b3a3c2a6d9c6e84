* The cells of bench loop
* capmult_follow, extracted by Magic
.subckt capmult_follow g vc
R0 g vc 2.1k
.ends
