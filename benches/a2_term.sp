* A2 term: the conductance that A2 adds at IP, from the admittance with A2 driving s2 and with s2 held on vc
* One copy of the follower row, the base capacitors and the RC on s2, with IP driven at the DC
* level. A1 is a clamped controlled source on g that holds vc on IP, x is held at VDD - 0.2 V, and
* the sinks at vc and vr are 0.4 uA. The current into x is the current that M3 returns to IP in the
* block. The first runs leave s2 to A2; the second runs close a switch from s2 to an ideal copy of
* vc. Both take the same mismatch sample, so the difference is A2's alone. The phase at 100 Hz
* takes the term with the other shares of the conductance at IP at their budgets.
.param level={0.3462 * vdd}
.param short=1e15
VDD VDD 0 {vdd}
Vip ip 0 {level} AC 1

Bg g 0 V = max(min(0.7 + 1e4 * (v(ip) - v(vc)), {vdd}), 0)
IB vc 0 0.4u
IBR vr 0 0.4u
Vx x 0 {vdd - 0.2}
Vxr xr 0 {vdd - 0.2}
XF g x xr vc s2 vr vc VDD 0 capmult_followers
XC vc vr 0 capmult_caps
XR s2 VDD 0 capmult_rc
Ibias VDD ib 0.25u
XA vc s2 s2 ib VDD 0 capmult_a2

* the switch to an ideal copy of vc, open in the first runs
Ecopy copy 0 vc 0 1
Rshort s2 copy {short}

.nodeset v(vc)={level} v(s2)={level}

.control
op
ac lin 1 100 100
let drawn = -i(vx)
ac lin 1 100k 100k
let drawn_top = -i(vx)
alterparam short = 1e-3
reset
op
ac lin 1 100 100
let ideal = -i(vx)
ac lin 1 100k 100k
let ideal_top = -i(vx)

let term = real(ac1.drawn - ac3.ideal) * 1e9
let ratio = imag(ac1.drawn - ac3.ideal) / imag(ac3.ideal) * 100
echo "a2_term_ns = $&term"
echo "a2_term_ratio_pct = $&ratio"
* the vc sink's 1.5 nS, the IP sink's 1 nS and M3's drain's 1 nS
let others = 3.5e-9
let ipphase = -90 + 180 / pi * atan((real(ac1.drawn - ac3.ideal) + others) / imag(ac3.ideal))
echo "a2_term_phase_deg = $&ipphase"
let top = real(ac2.drawn_top - ac4.ideal_top) * 1e6
echo "a2_term_100k_us = $&top"
.endc
.end
