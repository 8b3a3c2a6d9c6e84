* two-pole loop whose follower and base capacitor are cells of the project
GA1 0 a ip vc 100u
R1 a 0 10meg
C1 a 0 10p
EBUF buffer 0 a 0 1
RBUF buffer g 1.2k
XFOL g vc capmult_follow
XBASE vc 0 capmult_base
VIP ip 0 DC {level}
.end
