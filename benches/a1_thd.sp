* A1 THD bench: the follower row current with IP driven at 10 kHz and 200 mV peak
* One copy of A1 with the follower row and the base capacitors, the follower loop closed and IP
* voltage-driven. Core stand-ins are ideal as in the a1 bench: x is held at VDD - 0.2 V, the sinks
* at vc and vr are 0.4 uA, and A2 copies vc onto s2. The row current is the current drawn from the
* source on x. Time, the row current, v(vc) and v(ip) go to thd.dat, which the post script reads.
.param level={0.3462 * vdd}
VDD VDD 0 {vdd}
Ibias VDD ib 0.5u
XA ip vc g ib VDD 0 capmult_a1
Vip ip 0 DC {level} SIN({level} 0.2 10k)
XF g x xr vc s2 vr vc VDD 0 capmult_followers
XC vc vr 0 capmult_caps
IB vc 0 0.4u
IBR vr 0 0.4u
Vx x 0 {vdd - 0.2}
Vxr xr 0 {vdd - 0.2}
EA2 s2 0 vc 0 1

.control
* Three periods: the start-up is gone after 20 us, and the last two periods read the same as those
* of a 0.8 ms run at 20 ns steps to within 1e-4 of the THD
tran 50n 0.3m 0 50n
let row = -i(vx)
set wr_singlescale
wrdata thd.dat row v(vc) v(ip)
.endc
.end
