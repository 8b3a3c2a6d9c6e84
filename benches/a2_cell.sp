* A2 cell bench: loop gain with the M2 row and the RC on s2, every crossing of unity, offset and well bias
* Three copies of A2, each with the follower row, the base capacitors and the RC on s2, with IP at
* the DC level and 0.2 V either side. Core stand-ins are ideal: A1 is a clamped controlled source on
* g that holds vc on IP, x is held at VDD - 0.2 V and the sinks at vc and vr are 0.4 uA. Each loop
* is closed at DC by a large inductor from s2 to A2's - input and opened at AC by a large capacitor.
* The loops are written to loop_*.dat, whose crossings of unity the post script reads.
.param level={0.3462 * vdd}
VDD VDD 0 {vdd}

* bottom of the swing
Vip1 ip1 0 {level - 0.2}
Bg1 g1 0 V = max(min(0.7 + 1e4 * (v(ip1) - v(vc1)), {vdd}), 0)
IB1 vc1 0 0.4u
IBR1 vr1 0 0.4u
Vx1 x1 0 {vdd - 0.2}
Vxr1 xr1 0 {vdd - 0.2}
XF1 g1 x1 xr1 vc1 s21 vr1 vc1 VDD 0 capmult_followers
XC1 vc1 vr1 0 capmult_caps
XR1 s21 vrc1 0 capmult_rc
VRC1 VDD vrc1 0
Ibias1 VDD ib1 0.25u
XA1 vc1 inn1 s21 ib1 VDD 0 capmult_a2
Lopen1 s21 inn1 1e9
Copen1 inn1 ac1 1
Vac1 ac1 0 DC 0 AC 1

* DC level
Vip2 ip2 0 {level}
Bg2 g2 0 V = max(min(0.7 + 1e4 * (v(ip2) - v(vc2)), {vdd}), 0)
IB2 vc2 0 0.4u
IBR2 vr2 0 0.4u
Vx2 x2 0 {vdd - 0.2}
Vxr2 xr2 0 {vdd - 0.2}
XF2 g2 x2 xr2 vc2 s22 vr2 vc2 VDD 0 capmult_followers
XC2 vc2 vr2 0 capmult_caps
XR2 s22 vrc2 0 capmult_rc
VRC2 VDD vrc2 0
Ibias2 VDD ib2 0.25u
XA2 vc2 inn2 s22 ib2 VDD 0 capmult_a2
Lopen2 s22 inn2 1e9
Copen2 inn2 ac2 1
Vac2 ac2 0 DC 0 AC 1

* top of the swing
Vip3 ip3 0 {level + 0.2}
Bg3 g3 0 V = max(min(0.7 + 1e4 * (v(ip3) - v(vc3)), {vdd}), 0)
IB3 vc3 0 0.4u
IBR3 vr3 0 0.4u
Vx3 x3 0 {vdd - 0.2}
Vxr3 xr3 0 {vdd - 0.2}
XF3 g3 x3 xr3 vc3 s23 vr3 vc3 VDD 0 capmult_followers
XC3 vc3 vr3 0 capmult_caps
XR3 s23 vrc3 0 capmult_rc
VRC3 VDD vrc3 0
Ibias3 VDD ib3 0.25u
XA3 vc3 inn3 s23 ib3 VDD 0 capmult_a2
Lopen3 s23 inn3 1e9
Copen3 inn3 ac3 1
Vac3 ac3 0 DC 0 AC 1

.nodeset v(vc1)={level - 0.2} v(vc2)={level} v(vc3)={level + 0.2}
+ v(s21)={level - 0.2} v(s22)={level} v(s23)={level + 0.2}

.control
set wr_singlescale
op
* A2's own current, without the gate current that the RC's capacitor draws from VDD into s2
let supply = (-i(vdd) - i(vrc1) - i(vrc2) - i(vrc3)) * 1e6 / 3
echo "a2_supply_ua = $&supply"
let gate1 = i(vrc1) * 1e9
let gate2 = i(vrc2) * 1e9
let gate3 = i(vrc3) * 1e9
echo "a2_rc_gate_low_na = $&gate1"
echo "a2_rc_gate_mid_na = $&gate2"
echo "a2_rc_gate_high_na = $&gate3"
let offset = (v(s22) - v(vc2)) * 1e3
echo "a2_offset_mv = $&offset"

* the well's forward bias below the replica of the tail, and the tail's headroom, at each level
let well1 = (v(xa1.tr) - v(xa1.nw)) * 1e3
let well2 = (v(xa2.tr) - v(xa2.nw)) * 1e3
let well3 = (v(xa3.tr) - v(xa3.nw)) * 1e3
echo "a2_well_low_mv = $&well1"
echo "a2_well_mid_mv = $&well2"
echo "a2_well_high_mv = $&well3"
let tail3 = (v(vdd) - v(xa3.tp)) * 1e3
echo "a2_tail_high_mv = $&tail3"

* loop gain -v(s2)/v(inn) of each copy
ac dec 40 1 1g
let t1 = -v(s21) / v(inn1)
let t2 = -v(s22) / v(inn2)
let t3 = -v(s23) / v(inn3)
let db1 = db(t1)
let db2 = db(t2)
let db3 = db(t3)
meas ac a2_gain_low_db find db1 at=100
meas ac a2_gain_mid_db find db2 at=100
meas ac a2_gain_high_db find db3 at=100
wrdata loop_low.dat real(t1) imag(t1)
wrdata loop_mid.dat real(t2) imag(t2)
wrdata loop_high.dat real(t3) imag(t3)
.endc
.end
