* A1 start-up bench: VDD ramped from 0 in 10 us, every node of A1 at the end against its operating point
* One copy of A1 with the follower row and the base capacitors, the follower loop closed and IP at the
* DC level. Core stand-ins are ideal as in the a1 bench: x and xr at VDD - 0.2 V, 0.4 uA sinks at vc
* and vr, A2 copying vc onto s2 and 0.5 uA into ibias. Every stand-in is a controlled source scaled by
* v(VDD)/vdd, so it ramps with the supply and takes exactly its a1 bench value at full VDD. That holds
* for the sinks too, because fixed ideal sinks would pull vc and vr below VSS while the row is still off.
* Vsupply carries A1's own supply with its reference. The post script reads op.raw and tran.raw.
.param level_fraction=0.3462
VDD VDD 0 DC {vdd} PWL(0 0 10u {vdd})
Vsupply VDD vdda 0
Gbias vdda ib VDD 0 {0.5u / vdd}
XA ip vc g ib vdda 0 capmult_a1
Eip ip 0 VDD 0 {level_fraction}
XF g x xr vc s2 vr vc VDD 0 capmult_followers
XC vc vr 0 capmult_caps
Gsink vc 0 VDD 0 {0.4u / vdd}
Gsinkr vr 0 VDD 0 {0.4u / vdd}
Ex x 0 VDD 0 {(vdd - 0.2) / vdd}
Exr xr 0 VDD 0 {(vdd - 0.2) / vdd}
EA2 s2 0 vc 0 1

.control
* The PTAT core's diode is found by name. An extracted cell numbers its devices, and a cell
* without the core has none, so the vector can stay empty. remzerovec drops it then, because write
* fails on an empty vector, and the post script leaves the PTAT figures out.
save all @n.xa.xmqp2.nsg13_lv_pmos[ids]

* operating point at full VDD, where the source takes its DC value
op
remzerovec
write op.raw

* 50 us after the ramp ends
tran 50n 60u
remzerovec
write tran.raw
.endc
.end
