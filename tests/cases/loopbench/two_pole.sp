* two-pole loop of ideal elements, closed through net g
VSUPPLY vdd 0 DC {vdd}
RSUPPLY vdd 0 1meg

* A1 stand-in and a buffer with 1.2 kOhm out, poles at 1.59 kHz and 4.97 MHz
GA1 0 a ip vc 100u
R1 a 0 10meg
C1 a 0 10p
EBUF buffer 0 a 0 1
RBUF buffer g 1.2k
XFOL g vc follower
VBASE vc base DC 0
CBASE base 0 10p

.subckt follower g vc
RF g vc 2k
.ends follower

* IP voltage-driven for NFL2, on 10 pF, the block's 100 pF and a 40 nA source for NFL1
.if (t1 == 1)
CEXT ip 0 10p
FBLOCK ip 0 VBASE 10
IPLANT 0 ip DC 40n
.else
VIP ip 0 DC {level}
.endif
.end
