* A1 loop fixture: A1 with the follower row and the base capacitors, core stand-ins ideal
* x is held at VDD - 0.2 V. The current M1 and M2 draw from x returns into IP as M3 would
* return it, and Ireturn stands for IX less the (m+1)Ik of the IP sink. A2 is the cell
* capmult_a2 with the RC on s2 (capmult_rc), on its own 0.25 uA reference, so T1 carries the M2
* row's path through A2. With t1 = 1 IP carries 10 pF and the return current, and the loop bench
* adds its servo. With t1 = 0 IP is voltage-driven.
VDD VDD 0 {vdd}
Ibias VDD ibias 0.5u
XA1 ip vc g ibias VDD 0 capmult_a1
XF g x xr vc s2 vr vc VDD 0 capmult_followers
XC vc vr 0 capmult_caps
IB vc 0 0.4u
IBR vr 0 0.4u
Vx x 0 {vdd - 0.2}
Vxr xr 0 {vdd - 0.2}
Ibias2 VDD ib2 0.25u
XA2 vc s2 s2 ib2 VDD 0 capmult_a2
XRC s2 VDD 0 capmult_rc
Vip ipd 0 {level}
Rip ip ipd {t1 > 0.5 ? 1e15 : 1e-3}
Cext ip 0 {t1 > 0.5 ? 10p : 1f}
Freturn 0 ip Vx {t1 > 0.5 ? 1 : 0}
Ireturn 0 ip {t1 > 0.5 ? 4u : 0}
.end
