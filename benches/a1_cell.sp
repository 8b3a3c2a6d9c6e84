* A1 cell bench: open-loop gain and fu, output range and input common-mode range
* Three copies of A1 with the follower row and the base capacitors. Core stand-ins are ideal:
* x is held at VDD - 0.2 V, the sinks at vc and vr are 0.4 uA, and A2 copies vc onto s2.
.param level={0.3462 * vdd}
VDD VDD 0 {vdd}
Vlevel lvl 0 {level}

* open loop: the follower loop closed at DC by a large inductor, opened at AC by a large capacitor
Ibias1 VDD ib1 0.5u
XA1 lvl vc1 g1 ib1 VDD 0 capmult_a1
Lopen g1 gf1 1e9
Copen gf1 ac1 1
Vac ac1 0 DC 0 AC 1
XF1 gf1 x1 xr1 vc1 s21 vr1 vc1 VDD 0 capmult_followers
XC1 vc1 vr1 0 capmult_caps
IB1 vc1 0 0.4u
IBR1 vr1 0 0.4u
Vx1 x1 0 {vdd - 0.2}
Vxr1 xr1 0 {vdd - 0.2}
EA21 s21 0 vc1 0 1

* output range: A1 open, its - input held at the level, its + input swept
Ibias2 VDD ib2 0.5u
XA2 inp2 lvl g2 ib2 VDD 0 capmult_a1
Vinp2 inp2 lvl DC 0
XF2 g2 x2 xr2 vc2 s22 vr2 vc2 VDD 0 capmult_followers
XC2 vc2 vr2 0 capmult_caps
IB2 vc2 0 0.4u
IBR2 vr2 0 0.4u
Vx2 x2 0 {vdd - 0.2}
Vxr2 xr2 0 {vdd - 0.2}
EA22 s22 0 vc2 0 1

* common-mode range: the follower loop closed, IP swept
Ibias3 VDD ib3 0.5u
XA3 ip3 vc3 g3 ib3 VDD 0 capmult_a1
Vip3 ip3 0 {level}
XF3 g3 x3 xr3 vc3 s23 vr3 vc3 VDD 0 capmult_followers
XC3 vc3 vr3 0 capmult_caps
IB3 vc3 0 0.4u
IBR3 vr3 0 0.4u
Vx3 x3 0 {vdd - 0.2}
Vxr3 xr3 0 {vdd - 0.2}
EA23 s23 0 vc3 0 1

.control
op
let top = v(vdd)
set top_v = $&top
let dc_level = v(lvl)
set level_v = $&dc_level
let supply = -i(vdd) * 1e6 / 3
echo "a1_supply_ua = $&supply"

* open-loop gain of A1 and the buffer, v(g)/v(vc), and the unity-gain frequency of the
* follower loop, where v(g) falls to the 1 V injected on the gates
ac dec 40 10 100meg
let gain_db_vec = db(v(g1) / v(vc1))
meas ac a1_gain_db find gain_db_vec at=100
let loop = abs(v(g1))
meas ac a1_fu_hz when loop=1 fall=1

* output range, + input 50 mV either side of the level
dc vinp2 -0.05 0.05 0.5m
let out = v(g2)
let out_low = vecmin(out)
let out_high = vecmax(out)
echo "a1_out_low_v = $&out_low"
echo "a1_out_high_v = $&out_high"

* common-mode range: where the follow error vc - IP stays within 0.5 mV of its tangent at the DC
* level. The offset and the slope of a finite gain are a straight line, which does not distort.
* The tangent comes from IP 10 mV either side of the level, swept on its own so that the points
* fall exactly there, and carries over to the full sweep in variables.
let below = $level_v - 10m
set below_v = $&below
let above = $level_v + 10m
set above_v = $&above
dc vip3 $below_v $above_v 10m
let error = v(vc3) - v(ip3)
let offset = error[1]
let slope = (error[2] - error[0]) / 20m
set offset_v = $&offset
set slope_v = $&slope
echo "a1_cm_offset_v = $offset_v"
echo "a1_cm_slope = $slope_v"

dc vip3 0 $top_v 1m
let error = v(vc3) - v(ip3)
let departure = abs(error - $offset_v - $slope_v * (v(ip3) - $level_v))
meas dc a1_cm_low_v when departure=0.5m fall=last from=0 to=$level_v
meas dc a1_cm_high_v when departure=0.5m rise=1 from=$level_v
.endc
.end
