* Supply step: the charge that a fall of VDD pulls through the follower row, with the RC on s2 on VDD
* One copy of the follower row, the base capacitors, the RC on s2 and A2, with IP held at the DC
* level of the nominal supply. A1 is a clamped controlled source on g that holds vc on IP, and x and
* xr follow VDD - 0.2 V. VDD rests 2 us at vdd + 0.12 V and falls to vdd - 0.12 V in 1 us. The row
* current is the current that the row (M1 and the M2 row) draws from x.
*
* The second copy has the RC's VDD pin on ground, so its PMOS gate capacitor returns to VSS, as a
* capacitor on VSS would. Its row still sees the fall through A2 and x, so the difference between
* the two charges is the share of the capacitor on VDD.
.param level={0.3462 * vdd}
.param high={vdd + 0.12}
.param low={vdd - 0.12}
VDD VDD 0 PWL(0 {high} 2u {high} 3u {low})
Vip ip 0 {level}

* RC on VDD
Bg g 0 V = max(min(0.7 + 1e4 * (v(ip) - v(vc)), v(vdd)), 0)
IB vc 0 0.4u
IBR vr 0 0.4u
Vx x 0 PWL(0 {high - 0.2} 2u {high - 0.2} 3u {low - 0.2})
Vxr xr 0 PWL(0 {high - 0.2} 2u {high - 0.2} 3u {low - 0.2})
XF g x xr vc s2 vr vc VDD 0 capmult_followers
XC vc vr 0 capmult_caps
XR s2 VDD 0 capmult_rc
Ibias VDD ib 0.25u
XA vc s2 s2 ib VDD 0 capmult_a2

* RC on VSS
Bgv gv 0 V = max(min(0.7 + 1e4 * (v(ip) - v(vcv)), v(vdd)), 0)
IBv vcv 0 0.4u
IBRv vrv 0 0.4u
Vxv xv 0 PWL(0 {high - 0.2} 2u {high - 0.2} 3u {low - 0.2})
Vxrv xrv 0 PWL(0 {high - 0.2} 2u {high - 0.2} 3u {low - 0.2})
XFv gv xv xrv vcv s2v vrv vcv VDD 0 capmult_followers
XCv vcv vrv 0 capmult_caps
XRv s2v 0 0 capmult_rc
Ibiasv VDD ibv 0.25u
XAv vcv s2v s2v ibv VDD 0 capmult_a2

.nodeset v(vc)={level} v(s2)={level} v(vcv)={level} v(s2v)={level}

.control
* 10 ns steps, the resolution of the settling time
tran 10n 22u 0 10n
let row = -i(vx) * 1e6
let rowv = -i(vxv) * 1e6
meas tran supply_row_rest_ua avg row from=1.5u to=2u
meas tran supply_row_peak_ua max row from=2u to=22u
meas tran supply_row_end_ua avg row from=21u to=22u
meas tran supply_row_rest_vss_ua avg rowv from=1.5u to=2u
meas tran supply_row_peak_vss_ua max rowv from=2u to=22u
meas tran supply_row_end_vss_ua avg rowv from=21u to=22u

* charge beyond the rest current, in pA times seconds
let extra = (row - supply_row_rest_ua) * 1e6
let extrav = (rowv - supply_row_rest_vss_ua) * 1e6
meas tran supply_charge_pc integ extra from=2u to=12u
meas tran supply_charge_vss_pc integ extrav from=2u to=12u

* Settling is the last time after the start of the fall at which the row current lies outside 1% of
* its end value, and 0 where it never leaves that band. In a control block max takes two arguments,
* so the greatest value of a vector is taken with vecmax.
let late = vecmax(time * (time ge 2e-6) * (abs(row - supply_row_end_ua) gt 0.01 * supply_row_end_ua))
let settle = abs(late - 2e-6) * (late gt 2e-6) * 1e6
echo "supply_settle_us = $&settle"
let latev = vecmax(time * (time ge 2e-6) * (abs(rowv - supply_row_end_vss_ua) gt 0.01 * supply_row_end_vss_ua))
let settlev = abs(latev - 2e-6) * (latev gt 2e-6) * 1e6
echo "supply_settle_vss_us = $&settlev"
.endc
.end
