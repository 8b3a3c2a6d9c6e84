Design study of the core
========================

The core of the changed plan holds node x at VDD - 2 VSDsat(IX) with a PMOS folding cascode M3,
so the follower M1 and M2 see a fixed drain while v(IP) swings. This page works out, from the
gm/ID tables, where v(IP) may sit at every corner and crossing, which DC rule of IP leaves room
for the 200 mV peak swing of the THD rows, and how much phase margin the two loops have with
the first sizes. ``dowse study designs/capmult_m9.toml`` prints all of it. ``make study`` runs
it and the two second simulations below, and writes their printouts into ``doc/study/``
(generated files, each naming its command and table version in its first line). Every figure
on this page comes from that run, with the tables ihp-sg13g2-7c37a1f1d831.

First sizes
-----------

The study needs a design point, so ``dowse.equations.core`` picks one by gm/ID at tt and 27 C. Each device
then keeps its width at every corner, and its VGS, VSG and VDSsat are read there at its own
current, VDS and VSB. These sizes are a starting point for the sizing stage, not its result.

.. list-table::
   :header-rows: 1

   * - device
     - current
     - choice at tt
   * - M1 unit (isolated well, bulk on vc)
     - IB = 0.4 uA
     - W = 2 um, L = 2 um in one finger, from the design file
   * - IX, each of two stacked PMOS
     - (m+1)(IB + Ik) = 8 uA
     - gm/ID 18, L = 2 um
   * - M3 (PMOS, n-well on VDD)
     - (m+1) Ik = 4 uA
     - gm/ID 20, L = 1 um
   * - IP sink, bottom and cascode
     - 4 uA
     - gm/ID 15 and 20, L = 4 um, booster gain 1000, bottom held at 0.1 V
   * - vc sink, bottom and cascode
     - 0.4 uA
     - as the IP sink
   * - buffer output (PMOS)
     - 1 uA
     - gm/ID 15, L = 1 um
   * - input pairs of A1 and A2
     - 0.5 uA per device
     - gm/ID 24, L = 1 um, tails and folding devices gm/ID 15, L = 2 um

Window of v(IP)
---------------

The window is bounded below by the two sinks and the input stage, and above by M1 and M3
leaving saturation, by the gate line (the buffer reaches VDD - VSDsat, and M1 needs its VGS
below that) and by the input stage. A sink's floor is the lowest bottom of the swing from which
its current moves by at most 0.3% of its peak signal current over the 0.4 V swing, with its
conductance at mid-swing within its share of the budget (the flat rule). The stricter share rule
asks for the share over the whole swing. The regulated sink's conductance is read from the
tables with the cascode's VDS running down to 0.05 V, the lowest VDS of the grid, so a floor of
150 mV is the table's edge and only an upper bound. The window is computed for the 5 corners
and for the 7 crossings of the specification (ss with bcs, ff with wcs, sf and fs at 1.08 V
cold and hot, ff at -40 C and 1.32 V).

.. list-table:: Window of the changed core with the constant-gm stage, flat rule (mV)
   :header-rows: 1

   * - case
     - VDD
     - low
     - high
     - set by
     - low on the share rule
   * - tt
     - 1.20
     - 150
     - 820
     - gate line
     - 219
   * - slow_cold
     - 1.08
     - 150
     - 636
     - gate line
     - 179
   * - fast_hot
     - 1.32
     - 150
     - 842
     - M3
     - 281
   * - slow_hot
     - 1.08
     - 150
     - 598
     - M3
     - 288
   * - fast_hot_low
     - 1.08
     - 150
     - 602
     - M3
     - 281
   * - sf_hot
     - 1.08
     - 150
     - 601
     - M3
     - 286
   * - fs_hot
     - 1.08
     - 150
     - 599
     - M3
     - 283
   * - sf_cold
     - 1.08
     - 150
     - 658
     - gate line
     - 179

The other crossings repeat a corner's window (ss with bcs, ff with wcs) or are wider (fs cold,
ff cold). As the review found, the top is set by x - VSDsat(M3) at 125 C and 1.08 V. The 2/2 um
follower unit needs more VGS at 0.4 uA than the 10/4 um unit it replaced, so the gate line now
sets the top at tt as well as in every cold case, and it brings slow_cold down to 636 mV. That
is still above the 598 mV of slow_hot, so slow_hot keeps setting the DC rule.

DC rule of IP
-------------

``dowse.equations.headroom.choose_rule`` tries a fixed level and a fixed fraction of VDD, each placed to
leave the most room beyond the swing at the worst case, and prints the margin or the shortfall.

.. list-table:: Best DC rule over all 12 cases, margin (+) or shortfall (-) in mV
   :header-rows: 1

   * - core
     - input stage
     - flat rule
     - share rule
   * - changed (PMOS folding cascode)
     - PMOS pair
     - -12.7
     - -81.7
   * - changed
     - NMOS pair
     - -138.9
     - -138.9
   * - changed
     - complementary or constant-gm
     - +23.9
     - -45.2
   * - first (NMOS level shift)
     - PMOS pair
     - -57.9
     - -127.0
   * - first
     - NMOS pair
     - -220.7
     - -220.7
   * - first
     - complementary or constant-gm
     - -57.9
     - -127.0

This reproduces the choice of the review from the tables. The first core finds no DC level,
and the changed core needs both input pairs. We take v(IP) = 0.3462 VDD (0.374 V at 1.08 V,
0.415 V at 1.2 V, 0.457 V at 1.32 V), which clears the swing by 23.9 mV at slow_hot on the flat
rule. A fixed 0.374 V does as well. On the share rule the same level is 45 mV short, because
the cascode of the IP sink leaves saturation near 0.28 V at 125 C. That rule is not the plan's
window, and it is printed so the sizing stage can see how far the sinks are from it.

The review has since settled the rule (DR-30): V_sink is set by the flatness over the swing, and
the share is held at the DC level, where the phase rows are measured. That is the flat rule, so
the chosen DC rule stands. It takes every sink's booster at 60 dB. A working study of the
boosters for the vc and IP sinks (``doc/review/boosters``) reached 63.3 dB or more below the
loop's dominant pole with the PMOS output conductance budgeted, with the share held at the DC
level at every corner. The rule is to be checked again against the drawn cells and their
benches.

The reference's least supply, VDD_MIN = VGS + 2 VSAT, with the VGS of the M1 unit and the VSDsat
of IX, comes to 0.44 to 0.53 V over the five corners.

Loops with the first sizes
--------------------------

Apart from the 2/2 um follower unit of the design file, the loops here keep the first sizes (a
1 uA buffer with a PMOS output device and 1 uA tails in A1), so they are not the loops of the
sized A1, which the A1 page gives.
``dowse.equations.loops`` holds T2 and T1 as transfer functions. A1 is a transconductance into its output
node, which carries Rc in series with Cc and the buffer's input capacitance Cg. The buffer adds a
pole gm(buffer)/C(gates), the folding node of A1 adds one, and the follower gives
gm1/(gm1 + sC). T1 multiplies T2 by 1 + (m+1)C·P_x(s)/(Cp + Cext), where P_x is the pole of node
x, because the current returned to IP passes x. Margins are found on the exact functions, and
the sum of the non-dominant lags is kept as a check. Cc is set so that the phase error of H at
100 kHz plus the lag of the first-size mirror pole (next section) stays within 5 degrees at the
least gm of A1, and
the margins are taken at the greatest gm over the swing (DR-16). A1 here has the constant-gm
stage with 1 uA per pair.

.. list-table:: Predicted loops, Cc = 0.63 pF, Cext = 10 pF, buffer 1 uA
   :header-rows: 1

   * - corner
     - gm of A1 (uS)
     - fu (MHz)
     - error at 100 kHz (deg)
     - T2 margin (deg)
     - T1 margin (deg)
     - A2 gain needed (dB)
   * - tt
     - 11.9 to 12.2
     - 3.02 to 3.09
     - 2.0
     - 62.1
     - -25.3
     - 98.3
   * - slow_cold
     - 14.6 to 16.7
     - 3.70 to 4.25
     - 1.7
     - 60.6
     - -30.1
     - 100.2
   * - fast_hot
     - 9.4
     - 2.37 to 2.39
     - 2.4
     - 60.4
     - -24.6
     - 95.9
   * - slow_hot
     - 9.3 to 9.5
     - 2.35 to 2.41
     - 2.7
     - 64.8
     - -24.5
     - 95.8
   * - fast_hot_low
     - 9.3 to 9.4
     - 2.35 to 2.39
     - 2.5
     - 60.4
     - -24.6
     - 95.9

With the 2/2 um unit, T2 clears 45 degrees at every corner (60.4 to 64.8 degrees). The eleven
follower gates put the buffer pole at 14.2 MHz with 1 uA at slow_cold, well above T2's
crossover. T1 fails at 10 pF at every corner (-24.5 to -30.1 degrees), and at the greatest gm
of A1 it needs a Cext of 118 pF (slow_hot) to 173 pF (slow_cold) for 45 degrees. The
constant-gm stage keeps gm within 15% over the swing. The A2 gain that the 1 nS share asks is
96 to 100 dB, highest at slow_cold, where gm1 is greatest (11.43 uS against 6.85 uS at
slow_hot).

.. list-table:: Least Cext for 45 degrees in T1 at slow_cold, greatest gm
   :header-rows: 1

   * - buffer current
     - 2/2 um followers
     - 2/1 um followers
   * - 0.5 uA
     - 238 pF
     - 85 pF
   * - 1 uA
     - 173 pF
     - 83 pF
   * - 2 uA
     - 224 pF
     - 118 pF
   * - 4 uA
     - 1264 pF
     - 367 pF

The small units move the buffer pole to 7.1 to 56.6 MHz (2/2 um) and 15.5 to 123.9 MHz
(2/1 um) over these currents, but then the Rc·Cg pole takes over. Rc = C/(gm1·Cc) is large
with Cc = 0.63 pF and gm1 of 6.85 to 11.43 uS, and because the study's buffer input device
grows with its current, more buffer current lowers that pole and raises the least Cext. Below
1 uA the buffer pole comes back into the loop, so 1 uA gives the least Cext for both units.
With the first-size A1 and buffer, no follower unit lets the 10 pF of the specification hold.
That takes a buffer with a small fixed input device and a larger Cc, with gm of A1 in
proportion, which is how the A1 page sizes A1 and its buffer.

Conductance at IP
-----------------

The phase row at 100 Hz allows 9.52 nS at the least Ceq of any corner (86 pF, fast_hot with bcs
capacitors), and half of it, 4.76 nS, is shared out: 1.5 nS to the vc sink (counted m+1 times),
1 nS each to the IP sink, M3's drain and the A2 term. ``dowse study`` reads each part at the
DC level from the tables, with every PMOS output conductance at the greater of the model's and
the NMOS value at the same L and gm/ID (DR-13). Node x sees only the regulated IX, because a
move of x shifts M1 and M2 alike and NFL2 takes it out of both through g. The A2 term is put at
its share, since A2 is sized to it.

.. list-table:: Conductance at IP at v(IP) = 0.3462 VDD (nS), first sizes
   :header-rows: 1

   * - corner
     - vc sink x (m+1)
     - IP sink
     - M3 drain
     - A2
   * - tt
     - 0.380
     - 0.380
     - 0.006
     - 1.0
   * - slow_cold
     - 0.212
     - 0.212
     - 0.005
     - 1.0
   * - fast_hot
     - 0.620
     - 0.620
     - 0.008
     - 1.0
   * - slow_hot
     - 0.757
     - 0.757
     - 0.011
     - 1.0
   * - fast_hot_low
     - 0.691
     - 0.691
     - 0.009
     - 1.0

Every part stays within its share at the DC level, and the greatest sum (2.53 nS at slow_hot)
leaves 2.2 nS of the usable half.

The right terminal gets the same budget with IN held at VDD/2. Its first sizes are a vr sink
equal to the vc sink, a regulated PMOS source of (m+1)Ik (two devices at gm/ID 18, L = 2 um,
bottom at 0.2 V), and M5 as ten M4 units (gm/ID 15, L = 4 um) under a plain cascode (gm/ID 20,
L = 4 um) with the bottom at 0.2 V. The mirror's pole is gm4/(2π((m+2)Cgg4 + Cdd4 + Cgg of the
cascode)). Its ratio error comes from the step between the cascode drains, VGS4 on the diode
side and VDD/2 at IN, which the cascode passes down to the bottom devices in the ratio
gds/(gm + gmb + gds).

.. list-table:: Right terminal with the first sizes (conductance in nS)
   :header-rows: 1

   * - corner
     - vr sink x (m+1)
     - IN source
     - M5 drain
     - mirror pole
     - ratio error
   * - tt
     - 0.380
     - 0.086
     - 42.4
     - 3.33 MHz
     - +0.35%
   * - slow_cold
     - 0.212
     - 0.091
     - 45.8
     - 4.05 MHz
     - +0.20%
   * - fast_hot
     - 0.620
     - 0.088
     - 50.4
     - 2.44 MHz
     - +0.68%
   * - slow_hot
     - 0.757
     - 0.112
     - 63.9
     - 2.48 MHz
     - +0.42%
   * - fast_hot_low
     - 0.691
     - 0.101
     - 57.4
     - 2.44 MHz
     - +0.50%

A plain cascode on M5 is 40 to 64 times over its 1 nS share, so M5 needs a regulated cascode
like the sinks. The mirror pole falls to 2.4 MHz at 125 C, below the 3 MHz
that the plan asks, and its lag at 100 kHz takes 2.3 degrees of the phase budget, so M4 must get
a shorter L or more current. The ratio error is small against the 4.5%
that Ceq allows. These are first sizes, and the mirror and its cascodes are sized with their
cells.

Second simulations
------------------

Two small decks check the study against ngspice on the kit's devices. Their benches use ideal
and behavioural parts where the block has circuits that are not drawn yet.

The loop deck (``dowse loopsim``) has the kit follower row (M1, MR and nine M2 units, each
bulk on its own source) and the cmim capacitors, ideal sinks, x held by a source at
VDD - 2 VSDsat(IX), an ideal A2 on s2, IP at 0.374 V, and a behavioural single-pole A1 (225 uS,
100 MOhm) with Rc = 46 kOhm and Cc = 20 pF. Middlebrook's voltage and current injection at the
gate line g give T2. The prediction takes gm1 and the gate load of the eleven 2/2 um units from
the tables. The tolerances are 10% on the crossover and 5 degrees on the margin. The bench A1
and its Rc·Cc were chosen for the 10/4 um unit and kept, so with the smaller gates the deck
runs near 85 degrees and tests the gate load less sharply than it did.

.. list-table:: NFL2 of the loop deck, run by ``make study``
   :header-rows: 1

   * - corner
     - crossover, predicted
     - crossover, simulated
     - margin, predicted
     - margin, simulated
   * - tt
     - 1.509 MHz
     - 1.515 MHz
     - 84.6 deg
     - 85.3 deg
   * - slow_cold
     - 1.706 MHz
     - 1.716 MHz
     - 84.6 deg
     - 85.3 deg

The slice deck (``dowse windowsim``) sweeps v(IP) from 0.05 V to VDD in 1 mV steps through the
kit devices of IX, M3, one M1 unit and the regulated IP sink, with a behavioural A1 on g, a
behavioural booster of gain 1000 on the sink and ideal gate biases. vb3 is set from the
predicted VSG of M3, so the top checks the VSDsat of M1 and M3 as the kit gives them, not the
bias section, which is not drawn yet. The simulated top is where either device's VDS first
falls below its own vdss, and the floors follow the same two rules from the simulated sink
current. The tolerance is 25 mV on each.

.. list-table:: Window edges of the slice deck (mV), run by ``make study``
   :header-rows: 1

   * - corner
     - top, predicted
     - top, simulated
     - share floor, predicted
     - share floor, simulated
     - flat floor, predicted
     - flat floor, simulated
   * - slow_hot
     - 598
     - 598
     - 288
     - 280
     - 150 or less (table edge)
     - 118
   * - fast_hot_low
     - 602
     - 602
     - 281
     - 275
     - 150 or less (table edge)
     - 119

Estimated and simulated
-----------------------

The windows, the DC rule, the loop margins, the least Cext and the A2 gain are estimated from
the tables, whose lookups agreed with ngspice operating points within 2% at the points tried on
the gm/ID tables page. Only the two decks above were simulated, at two corners each. Neither
covers the input stages, the buffer, the replica branch or the mirror, which come with their
cells.

Some simplifications are known. The loop model takes the gate load as a fixed capacitance,
while below the follower pole the followers bootstrap it, and it leaves gds1 out of the
follower's gain. One run of the loop deck at tt with the 10/4 um unit showed both near 10 kHz
(a T2 magnitude of 175 simulated against 168 predicted), and they mostly cancelled at the
crossover. The tables are swept at one 2 um finger, and the design file now draws the M1 unit
the same way. The 10/4 um unit was drawn in two 5 um fingers, and in one ngspice operating
point at tt it needed 13 mV less VGS and had 12% less cgg than the lookup gave. The slice deck
draws its devices in fingers of about 2 um to compare like with like, and the finger-width
difference stands on the pending list.
