* RC on s2: capacitance, series R and C at 3 MHz, and gate leakage at three levels of s2
* Three copies of the cell, with s2 driven at the bottom of the swing, the DC level and the top.
* The gate capacitor sits on VDD, so its inversion charge, and with it the capacitance, falls as s2
* rises toward VDD minus the PMOS threshold. The kit's MOS model is quasi-static, so the series R at
* 3 MHz holds the rppd alone and leaves out the channel's distributed resistance (about 40 Ohm at
* the DC level at tt, from the channel's linear-region resistance over 12).
.param level={0.3462 * vdd}
VDD VDD 0 {vdd}

Vs1 s21 0 {level - 0.2} AC 1
XR1 s21 VDD 0 capmult_rc

Vs2 s22 0 {level} AC 1
XR2 s22 VDD 0 capmult_rc

Vs3 s23 0 {level + 0.2} AC 1
XR3 s23 VDD 0 capmult_rc

.control
* Gate leakage, as the current out of each source into s2. It flows from VDD through the oxide
* into s2, so it reads negative.
op
let ig1 = -i(vs1) * 1e9
let ig2 = -i(vs2) * 1e9
let ig3 = -i(vs3) * 1e9
echo "rc_ig_low_na = $&ig1"
echo "rc_ig_mid_na = $&ig2"
echo "rc_ig_high_na = $&ig3"

* capacitance from the admittance at 100 kHz
ac lin 1 100k 100k
let w = 2 * pi * 1e5
let c1 = imag(-i(vs1)) / w * 1e12
let c2 = imag(-i(vs2)) / w * 1e12
let c3 = imag(-i(vs3)) / w * 1e12
echo "rc_c_low_pf = $&c1"
echo "rc_c_mid_pf = $&c2"
echo "rc_c_high_pf = $&c3"

* series R and C of the impedance at 3 MHz
ac lin 1 3meg 3meg
let w = 2 * pi * 3e6
let z1 = 1 / (-i(vs1))
let z2 = 1 / (-i(vs2))
let z3 = 1 / (-i(vs3))
let r1 = real(z1) * 1e-3
let r2 = real(z2) * 1e-3
let r3 = real(z3) * 1e-3
let cs1 = -1 / (w * imag(z1)) * 1e12
let cs2 = -1 / (w * imag(z2)) * 1e12
let cs3 = -1 / (w * imag(z3)) * 1e12
echo "rc_r3m_low_kohm = $&r1"
echo "rc_r3m_mid_kohm = $&r2"
echo "rc_r3m_high_kohm = $&r3"
echo "rc_c3m_low_pf = $&cs1"
echo "rc_c3m_mid_pf = $&cs2"
echo "rc_c3m_high_pf = $&cs3"
.endc
.end
