* Finding A2-1: the IP admittance with A2 as a transconductance into s2, as a voltage amplifier, and ideal
* The three copies share IP and differ only in what holds s2. A1 is a clamped controlled source
* that holds vc on IP, and x and xr are held at VDD - 0.2 V. Copy 1 sinks from s2 a current
* t·9·13 uS times v(s2) - v(vc) (a loop gain near t with the M2 row), copy 2 drives s2 from a
* controlled source of gain t, and copy 3 holds s2 on vc. The current into x is what M3 returns
* to IP in the block. Run it in a scratch folder with the kit's .spiceinit and
* views/capmult_followers.spice beside it and PDK=ihp-sg13g2 set.

.lib cornerMOSlv.lib mos_tt
.include capmult_followers.spice
.param vdd=1.2 level=0.415
.param t=1413
Vdd VDD 0 {vdd}
Vip ip 0 {level} AC 1

* copy 1: transconductance output, t·9·13 uS
Bg1 g1 0 V = max(min(0.7 + 1e4*(v(ip)-v(vc1)), 1.2), 0)
C1 vc1 0 10p
I1 vc1 0 0.4u
Vx1 x1 0 {vdd-0.2}
Vxr1 xr1 0 {vdd-0.2}
Ir1 vr1 0 0.4u
Cr1 vr1 0 10p
XF1 g1 x1 xr1 vc1 s21 vr1 vc1 VDD 0 capmult_followers
Go1 s21 0 s21 vc1 {t*9*13u}
Io1 s21 0 3.6u

* copy 2: voltage output of gain t
Bg2 g2 0 V = max(min(0.7 + 1e4*(v(ip)-v(vc2)), 1.2), 0)
C2 vc2 0 10p
I2 vc2 0 0.4u
Vx2 x2 0 {vdd-0.2}
Vxr2 xr2 0 {vdd-0.2}
Ir2 vr2 0 0.4u
Cr2 vr2 0 10p
XF2 g2 x2 xr2 vc2 s22 vr2 vc2 VDD 0 capmult_followers
E2 s22 0 vc2 s22 {t}

* copy 3: ideal
Bg3 g3 0 V = max(min(0.7 + 1e4*(v(ip)-v(vc3)), 1.2), 0)
C3 vc3 0 10p
I3 vc3 0 0.4u
Vx3 x3 0 {vdd-0.2}
Vxr3 xr3 0 {vdd-0.2}
Ir3 vr3 0 0.4u
Cr3 vr3 0 10p
XF3 g3 x3 xr3 vc3 s23 vr3 vc3 VDD 0 capmult_followers
E3 s23 0 vc3 0 1

.nodeset v(vc1)=0.415 v(vc2)=0.415 v(vc3)=0.415 v(g1)=0.75 v(g2)=0.75 v(g3)=0.75 v(s21)=0.415 v(s22)=0.415 v(s23)=0.415
.control
set num_threads=1
op
print v(vc1) v(s21) v(g1) v(s22) v(s23) i(vx1) i(vx2) i(vx3)
ac lin 1 100 100
let y1 = -i(vx1)
let y2 = -i(vx2)
let y3 = -i(vx3)
print real(y1) imag(y1) real(y2) imag(y2) real(y3) imag(y3)
print real(y1-y3) real(y2-y3) imag(y1-y3)/imag(y3) imag(y2-y3)/imag(y3)
.endc
.end
