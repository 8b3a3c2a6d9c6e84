# Boosters for the regulated PMOS sources

Each of the three sources (IX, IX' and the source into IN) is a PMOS top device held at 100 mV
under a PMOS cascode of L = 4 um. The cascode's gate is driven by a two-stage booster with a
common-gate input. No topology met every requirement at every corner, so the decks here are
the best attempt. Its boosters hold the top device at 100 mV, keep 60 dB or more of DC gain both
ways, and give every loop one crossing of unity with 75 degrees or more of phase margin. They
start cleanly from a supply ramp at all five corners. Three things fail:

- At 125 C the output conductance of every source is above its share. Most of it is the
  cascode's drain junction in the kit's model, and no booster can remove that.
- The booster draws 159 to 160 nA at the fast corners, against about 140 nA.
- The gain margin of IX' is 9.7 dB at slow_cold, and the budgeted gain at 100 Hz is 59.5 dB at
  fast_hot_low.

## The design

Each source has its top device (source on VDD, gate on an ideal bias) and a cascode of L = 4 um
whose gate the booster drives. The booster senses the node between them (a) with a
common-gate PMOS, xg1. Its gate vg is made by a matched diode, xg2, whose source sits on the
reference VDD - 0.1 V. When a falls, xg1 passes less current, its drain d1 falls, and the
PMOS common-source stage xs pulls the cascode gate up. The input therefore sits at VDD - 0.1 V
and needs no level shift. It also uses no NMOS gate near its VGS in the signal path, because at
125 C and the fast corners that VGS is only 0.02 to 0.10 V. The first stage has a cascoded NMOS
sink, the second a cascoded NMOS load. A 12 x 12 um cmim from the cascode gate to the source of
the first stage's sink cascode (s1) compensates the loop. We call this cascode compensation
below.

The top VSD is set at 100 mV for all three sources, so one reference line serves them. This is
the bottom of the allowed range, because at x = VDD - 0.25 V the cascode has only 150 mV left,
and its vdss is 136 mV at tt and about 170 mV at slow_hot.

| device | role | W/L (um), fingers | current at tt (at fast_hot) |
|---|---|---|---|
| xtop | IX top | 56/2, 28 | 8 uA + 20 nA tapped by xg1 |
| xcas | IX cascode | 80/4, 40 | 8 uA |
| xtop | IX' top | 6/2, 3 | 0.8 uA + 20 nA |
| xcas | IX' cascode | 8/4, 4 | 0.8 uA |
| xtop | IN top | 27.69/2, 14 | 4 uA + 20 nA |
| xcas | IN cascode | 27.69/4, 14 | 4 uA |
| xg1, xg2 | common-gate input and its diode | 0.3/16, 1 | 21 nA (31 nA) each |
| xk1, xk2 | first-stage sinks | 2/8, 2 | 21 nA (31 nA) |
| xk1c, xk2c | sink cascodes | 4/4, 2 | 21 nA (31 nA) |
| xs | second stage | 0.5/8, 1 | 62 nA (88 nA) |
| xl, xlc | second-stage load and cascode | 6/8, 6 and 4/4, 2 | 62 nA (88 nA) |
| xnb1, xnb2 | bias diodes (nb, nbc) | 1/8 and 0.15/16 | 10 nA |
| xcc | compensation, cascode gate to s1 | cmim 12 x 12 | |

The booster draws 115 nA at tt and slow_cold, 123 nA at slow_hot and 160 nA at the fast corners,
with its bias branch. The rise at the fast corners comes from the bias diode xnb1 (1/8 um), which
sits at a VGS of 20 mV there, 103 mV below its vdss, so the copies run 1.5 times high. The cell
is transistors and cmim only. The ideal parts are the reference VDD - 0.1 V (vref), the 10 nA
bias current into the nbc stack (ibias), the top gate bias (vsgt) and the supplies. The booster
has its own supply, vddb, at VDD. vsgt is a fixed VSG found beforehand with a replica of the top
device held at 100 mV and carrying the source current plus the 20 nA that xg1 taps. It is
written into each deck, so it follows the supply ramp.

## The decks

There is one deck per source and corner, for example `ix_tt.sp`, `ixr_slow_cold.sp` or
`in_fast_hot_low.sp`. Each one runs as it stands with the kit's `.spiceinit` beside it and
PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 (`ngspice -b ix_tt.sp`, 10 to 30 s). For each output level, first
with the kit's PMOS gds and then with the budget, each deck does the following:

- It runs an op and prints the top VSD, the output current, the booster current and every
  device's ids, vds, vdss, gm, gds and gjd.
- It runs an ac at 1 Hz and at 100 Hz with the output driven. The real part of the current in
  vsense is the output conductance, and |v(bo)/v(a)| is the booster gain.
- It runs two ac sweeps from 1 Hz to 1 GHz with the loop broken at the cascode gate, by voltage
  injection (vinj) and then by current injection (iinj), as the review's booster decks did. The
  curves go to `*_tv.dat` and `*_ti.dat`. The loop is T = (Tv·Ti - 1)/(Tv + Ti + 2). We took every
  crossing of |T| = 1 and every crossing of -180 degrees from the whole curve, not from meas.
- It runs a dc sweep of the output over its range into `*_flat.dat`.

Finally each deck ramps VDD, vddb, the reference, the bias and the output level from 0 in 10 us
and runs to 100 us with the model's gds (`*_start.dat`).

The levels are x = VDD - 0.25 V and VDD - 0.35 V for IX and IX', and VDD/2 for IN. The ranges
are VDD - 0.35 V to VDD - 0.25 V and VDD/2 ± 0.2 V.

The budget is emulated by a resistor across drain and source of each PMOS (xtop, xcas, xg1,
xg2, xs). The resistors are at 1e15 Ohm while the model is read, and `alter` sets them to
1/(g_NMOS - gds_model) for the budgeted pass. g_NMOS is the NMOS gds per amp from the project's
gm/ID tables (build/tables) at the PMOS's own L, gm/ID and VDS at that corner, times the PMOS
current. The values come from an op of the same deck at each level, so they are written per
level. Where the PMOS gm/ID was above the greatest gm/ID in the NMOS table, the NMOS was read at
its greatest gm/ID. The top device at 100 mV gets about 2.5 uS per uA this way, and the cascode
about 0.7 uS per uA.

`junction_fast_hot.sp` is a single 2/4 um lv PMOS at ff and 125 C. Its drain is swept from 0.3 V
to 1.215 V with its bulk on 1.32 V, and its drain junction current is written out.

## Figures

The figures come from the decks of the best attempt. G is the real part of the output
conductance at 100 Hz at the level named (the 1 Hz value is the same to 0.1%). "Drain junction"
is the cascode's gjd from the op. "PM / GM" is the least phase margin and the least gain
margin over all crossings. Budget columns are with the PMOS conductances at the NMOS value.

| source | corner | level (V) | top VSD (mV) | gain DC / 100 Hz, model (dB) | gain DC / 100 Hz, budget (dB) | G model (pS) | G budget (pS) | drain junction (pS) | PM / GM, model | PM / GM, budget | crossings |
|---|---|---|---|---|---|---|---|---|---|---|---|
| IX | tt | 0.95 | 99.8 / 98.9 | 92.2 / 66.6 | 67.5 / 63.4 | 161 | 574 | 2 | 83 / 13.3 | 83 / 15.4 | 1 / 1 |
| IX | tt | 0.85 | 99.8 / 98.9 | 90.2 / 66.5 | 68.2 / 63.7 | 50 | 338 | 2 | 84 / 13.7 | 83 / 14.9 | 1 / 1 |
| IX | slow_cold | 0.83 | 99.8 / 99.0 | 99.5 / 67.1 | 71.2 / 64.9 | 32 | 162 | 0 | 86 / 13.0 | 85 / 15.2 | 1 / 1 |
| IX | slow_cold | 0.73 | 99.8 / 99.0 | 99.7 / 67.0 | 71.4 / 65.0 | 12 | 129 | 0 | 86 / 13.7 | 85 / 15.0 | 1 / 1 |
| IX | fast_hot | 1.07 | 99.4 / 97.6 | 75.1 / 67.0 | 61.1 / 60.1 | 9988 | 12365 | 8805 | 76 / 15.5 | 77 / 17.1 | 1 / 1 |
| IX | fast_hot | 0.97 | 99.4 / 97.6 | 66.6 / 63.9 | 60.9 / 60.0 | 9059 | 10097 | 8707 | 77 / 14.9 | 77 / 16.7 | 1 / 1 |
| IX | slow_hot | 0.83 | 99.6 / 98.6 | 93.3 / 64.5 | 66.4 / 61.7 | 7702 | 9251 | 7502 | 85 / 16.1 | 85 / 18.0 | 1 / 1 |
| IX | slow_hot | 0.73 | 99.6 / 98.6 | 91.3 / 64.4 | 66.7 / 61.9 | 7446 | 8014 | 7418 | 87 / 15.3 | 86 / 16.3 | 1 / 1 |
| IX | fast_hot_low | 0.83 | 99.4 / 97.6 | 74.1 / 66.8 | 60.5 / 59.6 | 10025 | 12539 | 8805 | 75 / 15.8 | 76 / 17.4 | 1 / 1 |
| IX | fast_hot_low | 0.73 | 99.4 / 97.6 | 65.9 / 63.5 | 60.4 / 59.5 | 9066 | 10163 | 8707 | 77 / 15.2 | 77 / 17.0 | 1 / 1 |
| IX' | tt | 0.95 | 99.8 / 98.9 | 100.7 / 66.8 | 69.6 / 64.7 | 16 | 50 | 0 | 95 / 10.1 | 94 / 12.0 | 1 / 1 |
| IX' | tt | 0.85 | 99.8 / 98.9 | 100.2 / 66.8 | 69.6 / 64.7 | 5 | 30 | 0 | 95 / 10.3 | 94 / 11.6 | 1 / 1 |
| IX' | slow_cold | 0.83 | 99.8 / 99.0 | 103.4 / 67.2 | 71.9 / 65.6 | 3 | 15 | 0 | 95 / 9.9 | 94 / 11.2 | 1 / 1 |
| IX' | slow_cold | 0.73 | 99.8 / 99.0 | 103.4 / 67.2 | 71.9 / 65.6 | 1 | 12 | 0 | 95 / 9.7 | 94 / 11.8 | 1 / 1 |
| IX' | fast_hot | 1.07 | 99.4 / 97.6 | 84.2 / 68.2 | 64.4 / 62.8 | 975 | 1150 | 880 | 92 / 13.0 | 91 / 13.7 | 1 / 1 |
| IX' | fast_hot | 0.97 | 99.4 / 97.6 | 80.9 / 68.0 | 64.3 / 62.8 | 900 | 976 | 871 | 92 / 11.7 | 92 / 13.5 | 1 / 1 |
| IX' | slow_hot | 0.83 | 99.6 / 98.6 | 97.8 / 64.7 | 67.4 / 62.6 | 769 | 911 | 750 | 96 / 12.2 | 95 / 13.1 | 1 / 1 |
| IX' | slow_hot | 0.73 | 99.6 / 98.6 | 97.4 / 64.7 | 67.4 / 62.6 | 744 | 798 | 742 | 96 / 11.6 | 95 / 12.7 | 1 / 1 |
| IX' | fast_hot_low | 0.83 | 99.4 / 97.6 | 82.5 / 68.1 | 63.7 / 62.3 | 979 | 1167 | 880 | 92 / 13.3 | 91 / 14.0 | 1 / 1 |
| IX' | fast_hot_low | 0.73 | 99.4 / 97.6 | 79.5 / 67.9 | 63.7 / 62.3 | 900 | 983 | 871 | 92 / 12.0 | 92 / 13.7 | 1 / 1 |
| IN | tt | 0.60 | 99.8 / 98.9 | 92.7 / 66.6 | 69.2 / 64.4 | 16 | 116 | 1 | 92 / 12.3 | 91 / 13.6 | 1 / 1 |
| IN | slow_cold | 0.54 | 99.8 / 99.0 | 102.2 / 67.1 | 71.9 / 65.4 | 3 | 48 | 0 | 93 / 11.1 | 92 / 13.6 | 1 / 1 |
| IN | fast_hot | 0.66 | 99.4 / 97.6 | 70.8 / 65.9 | 63.5 / 62.1 | 3035 | 3319 | 2972 | 88 / 13.8 | 87 / 15.8 | 1 / 1 |
| IN | slow_hot | 0.54 | 99.6 / 98.6 | 93.8 / 64.5 | 67.4 / 62.4 | 2548 | 2752 | 2542 | 94 / 12.9 | 93 / 15.2 | 1 / 1 |
| IN | fast_hot_low | 0.54 | 99.4 / 97.6 | 68.9 / 65.2 | 62.6 / 61.5 | 3081 | 3417 | 2983 | 88 / 14.1 | 87 / 15.0 | 1 / 1 |

| source | corner | booster current (nA) | dI over range, model / budget (nA) | VSD at 50 us (mV) | settled within 3 mV at (us) | ripple 60-100 us, VSD (mV) / current (nA) |
|---|---|---|---|---|---|---|
| IX | tt | 115 | 0.008 / 0.041 | 99.8 | 17.2 | 0.000 / 0.000 |
| IX | slow_cold | 115 | 0.002 / 0.014 | 99.8 | 21.4 | 0.000 / 0.001 |
| IX | fast_hot | 160 | 0.930 / 1.065 | 99.4 | 13.1 | 0.000 / 0.012 |
| IX | slow_hot | 123 | 0.753 / 0.833 | 99.6 | 17.1 | 0.000 / 0.007 |
| IX | fast_hot_low | 159 | 0.932 / 1.074 | 99.4 | 12.7 | 0.000 / 0.015 |
| IX' | tt | 115 | 0.001 / 0.004 | 99.8 | 18.2 | 0.000 / 0.013 |
| IX' | slow_cold | 115 | 0.000 / 0.001 | 99.8 | 16.6 | 0.000 / 0.013 |
| IX' | fast_hot | 160 | 0.092 / 0.102 | 99.4 | 15.5 | 0.000 / 0.000 |
| IX' | slow_hot | 123 | 0.075 / 0.083 | 99.6 | 16.9 | 0.000 / 0.000 |
| IX' | fast_hot_low | 159 | 0.092 / 0.103 | 99.4 | 14.2 | 0.000 / 0.000 |
| IN | tt | 115 | 0.005 / 0.045 | 99.8 | 16.7 | 0.000 / 0.006 |
| IN | slow_cold | 115 | 0.001 / 0.020 | 99.8 | 16.8 | 0.000 / 0.000 |
| IN | fast_hot | 160 | 1.222 / 1.337 | 99.4 | 13.6 | 0.000 / 0.000 |
| IN | slow_hot | 123 | 1.020 / 1.104 | 99.6 | 14.2 | 0.000 / 0.008 |
| IN | fast_hot_low | 159 | 1.231 / 1.371 | 99.4 | 13.1 | 0.000 / 0.000 |

Flatness is read against 0.3% of the peak signal current: 3.8 nA for IX and IN (1.26 uA
peak) and 0.38 nA for IX'. Every source meets it at every corner. Start-up settles within 22 us
at every corner, with no ripple after 60 us.

## What fails

**Output conductance at 125 C.** Shares are 1 nS for IX and IN and 0.1 nS for IX'. At the three
hot corners IX measured 7.4 to 10.0 nS with the kit's gds and 8.0 to 12.5 nS budgeted, IX' 0.74
to 0.98 nS and 0.80 to 1.17 nS, and IN 2.5 to 3.1 nS and 2.8 to 3.4 nS. Most of it is the
cascode's drain junction. In `junction_fast_hot.sp`, the kit's junction current at 125 C
(almost all of it the gate-edge part, ijdgat) is close to ohmic. It gives 0.22 nS for 2 um from
0.1 V to 1 V of reverse bias, so about 0.11 nS per um of drain width (0.094 nS per um at ss).
That is 8.8 nS for the 80 um IX cascode, 0.88 nS for IX' and 2.97 nS for IN. At tt it is 2 pS
or less.

The junction ties the output to the n-well, so a better booster cannot remove it. Tying the well
to a, or bootstrapping it, only moves the same conductance to the source junction, whose current
the top device supplies. Within the shares, the drain width on the output would have to be
about 9 um for IX and IN and 0.9 um for IX'. A cascode of L ≥ 4 um that narrow cannot stay in
saturation at 150 mV.

With the junction taken out, budgeted:
- IN leaves 0.21 to 0.43 nS, which passes.
- IX' leaves 0.06 to 0.11 nS at VDD - 0.35 V and 0.16 to 0.29 nS at VDD - 0.25 V.
- IX leaves 0.60 to 1.46 nS at VDD - 0.35 V and 1.75 to 3.73 nS at VDD - 0.25 V. There the
  cascode is at or past its vdss (xcas at -22 mV at slow_hot), and the budget gives it NMOS gds
  at 0.15 V.

**Booster current.** It is 159 to 160 nA at fast_hot and fast_hot_low. The cause is the bias
diodes, as above.

**Saturation.** At fast_hot and fast_hot_low, xl is 39 to 43 mV below its vdss and xk1 and xk2
are 1 to 6 mV below. xk2c (on the diode side, used for matching only) is 8 mV below at
slow_cold. The bias diodes xnb1 and xnb2 sit below their vdss at 125 C.

**Margins and gain.** IX' has 9.7 to 9.9 dB of gain margin with the model at slow_cold. The
budgeted gain at 100 Hz is 59.5 to 59.6 dB for IX at fast_hot_low (60.4 dB at DC). At 100 Hz the
gain with the model is 64 to 68 dB everywhere, because the loop's dominant pole sits below
100 Hz. Its DC gain is 66 to 103 dB.

## Attempts

All attempts used the same source devices. The figures are for IX at tt at VDD - 0.25 V unless
named.

| attempt | booster | result |
|---|---|---|
| 1 | common-gate PMOS input into a PMOS common-source stage, plain sinks, cmim from the cascode gate to d1 (Miller) | 61 / 51 dB, 0.49 / 2.9 nS, PM 11 degrees, GM 2.5 dB, 137 nA |
| 2 | common-gate input mirrored 1:2 onto the cascode gate against a cascoded PMOS load (one stage) | PM 74 to 82, GM 25 to 31 dB, but 2.2 / 7.4 nS and VSD 110 / 120 mV. The cascode's gate current (72 pA, 0.13 nS against its drain) enters the one high-impedance node and is referred back through 1.2 uS. |
| 3 | as 1 with cascoded sinks, xg1 2/8, cascode compensation to s1 | 0.16 / 0.65 nS, PM 60 to 75, but GM 3.5 to 9.8 dB for IX'. Above the crossing the loop levels off at about gm(xg1)/gm(xk1c), which is near 1 here. |
| 3a to 3e | 3 with a larger cmim (16, 20 um), Miller instead of cascode compensation, 30 nA in the first stage | GM 2.6 to 8.3 dB for IX' (Miller: PM 5 to 49) |
| A (the decks) | 3 with xg1/xg2 at 0.3/16 and the sink cascodes at 4/4 | as above |
| B | A with the bias and sinks at 0.15/16 per 10 nA | 110 to 121 nA, but 57 dB budgeted at fast_hot and xl out of saturation |
| C1, C3, C4 | B with xg1/xg2 at 0.15/16 (C3: xs 1/8, C4: 80 nA second stage) | GM 11.2 dB or more and 110 to 140 nA, but 43 to 58 dB budgeted at fast_hot, xl 59 to 72 mV and xk2c 65 mV out of saturation |

For the next step we would make the bias with a cascoded diode, so that the copies stay within
about 10% at 125 C, and give the common-gate pair about a third of the sink cascode's gm. Then B
and C's current would hold with A's gain. Even so, the conductance rows at 125 C need either a
budget that carries the output junction or shares that allow it.
