* A2 term: the conductance that A2 adds at IP, from the admittance with A2 as drawn and with A2 ideal
* Two copies of the follower row and the base capacitors, with IP driven at the DC level. A1 is a
* clamped controlled source on g that holds vc on IP, x is held at VDD - 0.2 V, and the sinks at
* vc and vr are 0.4 uA. The current into x is the current that M3 returns to IP in the block.
* In the first copy A2 holds s2 on vc, in the second an ideal source does.
.param level={0.3462 * vdd}
VDD VDD 0 {vdd}
Vip ip 0 {level} AC 1

* A2 as drawn
Bg1 g1 0 V = max(min(0.7 + 1e4 * (v(ip) - v(vc1)), {vdd}), 0)
IB1 vc1 0 0.4u
IBR1 vr1 0 0.4u
Vx1 x1 0 {vdd - 0.2}
Vxr1 xr1 0 {vdd - 0.2}
XF1 g1 x1 xr1 vc1 s21 vr1 vc1 VDD 0 capmult_followers
XC1 vc1 vr1 0 capmult_caps
Ibias1 VDD ib1 0.25u
XA1 vc1 s21 s21 ib1 VDD 0 capmult_a2

* A2 ideal
Bg2 g2 0 V = max(min(0.7 + 1e4 * (v(ip) - v(vc2)), {vdd}), 0)
IB2 vc2 0 0.4u
IBR2 vr2 0 0.4u
Vx2 x2 0 {vdd - 0.2}
Vxr2 xr2 0 {vdd - 0.2}
XF2 g2 x2 xr2 vc2 s22 vr2 vc2 VDD 0 capmult_followers
XC2 vc2 vr2 0 capmult_caps
E2 s22 0 vc2 0 1

.nodeset v(vc1)={level} v(vc2)={level} v(s21)={level}

.control
op
ac lin 1 100 100
let drawn = -i(vx1)
let ideal = -i(vx2)
let term = real(drawn - ideal) * 1e9
let ratio = imag(drawn - ideal) / imag(ideal) * 100
echo "a2_term_ns = $&term"
echo "a2_term_ratio_pct = $&ratio"
ac lin 1 100k 100k
let drawn = -i(vx1)
let ideal = -i(vx2)
let top = real(drawn - ideal) * 1e6
echo "a2_term_100k_us = $&top"
.endc
.end
