* NFL2 through a row of kit followers, ideal A1 and buffer
VX x 0 DC {vdd}
VIP ip 0 DC {level}

* A1, Rc·Cc near the follower pole, and a buffer with 10 kOhm out
GA1 0 a ip vc 20u
RA1 a 0 100meg
RC a comp 470k
CC comp 0 2p
EBUF buffer 0 a 0 1
RBUF buffer g 10k

XCORE g x vc vr follower_row
CB vc 0 10p
IB vc 0 DC 400n
CR vr 0 10p
IR vr 0 DC 400n

* The ideal A1 has an unbounded output, so the operating point is steered to the
* follower's own state.
.nodeset v(a)={level + 0.5} v(vc)={level}
.end
