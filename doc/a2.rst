A2, the m-ratio amplifier
=========================

A2 holds the common source s2 of the nine M2 units on vc, so that M2 carries exactly m times
M1's current (architecture, The block). It has one PMOS input pair, a gain-boosted folded
cascode and a common-source NMOS output MO, whose drain is s2 and which sinks the whole current
of the M2 row. A series RC on s2, the cell capmult_rc, lets the row carry its share of the
signal above A2's bandwidth: a poly resistor into lv PMOS gate capacitance on VDD. ``dowse a2 designs/capmult_m9.toml`` sizes both cells from the
gm/ID tables and prints the predicted loop at every corner. ``make`` writes their netlists
(``views/capmult_a2.spice`` and ``views/capmult_rc.spice``, generated) and their layouts.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - inp
     - + input, vc
   * - inn
     - - input, s2 in the block
   * - out
     - drain of MO, s2 in the block
   * - ibias
     - 0.25 uA sunk into a diode, from which every current of the cell is mirrored
   * - VDD, VSS
     - supply

The input pair (MPA, MPB) runs on a 0.6 uA PMOS tail in an n-well of its own, net nw. A first
A2 had an NMOS and a PMOS pair, and they handed over inside the swing at 1.08 V. The two pairs'
offsets differ by their mismatch, so the offset moved with the level, and an offset that moves
with vc is a conductance at IP (design review, DR-23). One PMOS pair has no handover, but at
slow_cold its VSG of 0.44 V leaves its tail too little room at the top of the swing. Its well
therefore sits about 0.275 V below its source. The forward bias lowers VSG by the body effect,
and the tail keeps 140 mV at the top of the swing at slow_cold after extraction (bench a2,
figure a2_tail_high_mv).

The well is not tied to the tail itself. A replica device MPR, at the pair's current density
and in the same well, follows the - input from its own 0.3 uA source MPRT, so its source tr sits
where the tail node tp sits. A 1.1 MOhm rppd from tr to nw carries 0.25 uA into a sink MW. The
resistor's current thus never passes the pair, and the pair's current does not depend on how
the sink's current moves with nw. The well current, from the pair's sources into nw through the
forward-biased junctions, is read with a meter in a copy of the netlist (``dowse a2cases``). It
is 0.01 nA or less at tt and slow_cold and 2.9 nA to 10.8 nA at 125 C, most at slow_hot at the
top of the swing. In the models it flows through the sink MW to VSS, and it takes as much from
the resistor's current, which lowers the well's drop by about 6 mV at 5 nA. The models have no
vertical PNP. In silicon most of it would go to the substrate as the PNP's collector current, so
it is taken from the tail either way, 1.8% of it at the worst.

The pair folds into NMOS sinks of 0.55 uA (MN3, MN4) with NMOS cascodes (MN5, MN6), and a
cascoded PMOS mirror (MP3 to MP6) gives the output h. Each cascode has its own booster, one
transistor with a current-source load, and each booster's output carries a cmim to VSS: 20 fF
on the PMOS boosters, as the study behind DR-27 found, and 10 fF on the NMOS ones (see
Stability). A 25 fF cmim from h to VSS sets the dominant pole with the wiring at h.

Sizes
-----

Every device is sized at tt and 27 C from its current and gm/ID.

.. list-table::
   :header-rows: 1

   * - devices
     - current
     - gm/ID, L
   * - pair MPA, MPB (two halves each, ABBA)
     - 0.3 uA each side
     - 25, 2 um
   * - replica MPR
     - 0.05 uA
     - the pair's density, 2 um
   * - NMOS mirrors and sinks MB1, MB2, MN3, MN4, MW, MGPA_L, MGPB_L
     - 0.25 uA reference, sinks 0.55 uA
     - 10, 16 um
   * - PMOS mirrors MB3, MPT, MPRT, MGNA_L, MGNB_L
     - 0.25 uA reference
     - 19.3, 8 um
   * - load mirror MP3, MP4
     - 0.25 uA
     - 13, 1.5 um
   * - cascodes MN5, MN6 and MP5, MP6
     - 0.25 uA
     - 20 and 26.5, 0.5 um
   * - NMOS boosters MGNA, MGNB
     - 0.1 uA
     - 13, 8 um
   * - PMOS boosters MGPA, MGPB
     - 0.1 uA
     - 26.5, 2 um
   * - MO
     - 3.6 uA
     - 7.6, 2 um

The sinks and the load mirror run at a lower gm than the pair (5.5 uS and 3.3 uS at tt against
7.5 uS for one side), because their mismatch is a current, which the pair's gm refers to the
input. The sinks sit at L = 16 um for their area. The NMOS boosters are 0.28/8 um: at
0.15/4 um their threshold mismatch was the largest single part of the term's spread (4.1 nS
sigma at tt over 40 samples), and at 0.56/16 um their gate capacitance on the fold node brought
the boosters' loops close to A2's crossover (see Stability). MO at gm/ID 7.6 and L = 2 um lifts
h, which leaves the NMOS cascode 36 mV above its VDSsat at tt and 28 mV at fast_hot. The cell
takes 2.30 uA by design, its reference included, and 2.31 to 2.39 uA in the bench after
extraction, within A2's 2.5 uA (the RC's gate current is counted apart, see below).

The cascodes at L = 0.5 um and the load mirror at L = 1.5 um, with Cc at 25 fF, come from the
review's study of T1 (DR-34). A2's fold and mirror poles sat near 10 to 13 MHz with the cascodes
at L = 1 um, and they lag A2 near T1's crossover at 1.3 to 4.5 MHz. Shorter cascodes move those
poles up. The load mirror stays at 1.5 um, because at L = 1 um its mismatch raised the term's
sigma by 45% in the review's runs.

The RC on s2
------------

Above A2's closed-loop bandwidth s2 is fed only by MO's current, so the M2 row stops carrying
m·ic, and that lag enters T1 (DR-22). A capacitor from s2 through a resistor lets the row carry
its current by itself above A2's bandwidth. Two things set its size (DR-34). A2's margin needs
the RC's zero at or below A2's crossover, an R·C of 120 ns or more, and T1 needs R well under
the row's 1/g_row of about 10 kOhm. With every cell extracted, the review found T1 at 32.6
degrees at best with 10 pF and 45.8 degrees with 30 pF and 4 kOhm. 30 pF of cmim would take
21,488 um2, which breaks the area row, so the capacitor is lv PMOS gate capacitance.

The cell capmult_rc is a 3.5 kOhm rppd (1 um wide, 13.35 um long) from s2 to the node mid, and
ten lv PMOS devices with their gates on mid and their drains, sources and wells on VDD, each
40/8 um in four fingers of 10 um: 3,200 um2 of gate. With the gate on VDD the channel is
inverted over the whole swing; at the top of the swing at slow_cold s2 sits 0.63 V below VDD,
where the capacitance falls (28.6 pF in the model, 31.8 pF in the bench). ``dowse a2`` sizes the
capacitor for 33 pF at the DC level of the worst corner from the tables' cgg of the lv PMOS at
VSG = VDD - v(s2), and prints its capacitance and resistance over the swing at each corner.

The fingers stay at L = 8 um or less (DR-40). The gate reaches mid through the channel's
resistance, which the kit's quasi-static models leave out: 0.2 kOhm or less for L of 8 um, but
17% of the capacitance at 3 MHz for L = 16 um. The model adds a twelfth of the channels'
resistance in series, 40 Ohm at the DC level at tt, and ``dowse a2`` refuses fingers longer
than 8 um.

The gate leaks. At 125 C the 3,200 um2 draw 0.29 uA at the DC level and 0.65 uA at the bottom
of the swing at fast_hot (bench rc). That current flows from VDD into s2, and MO takes it. Its
slope over the swing adds a conductance at IP, and the A2 term at 100 Hz is 0.85 nS at fast_hot
and 0.74 nS at fast_hot_low against 0.18 nS or less at the other corners (DR-39). The supply
budget of the plan has no share for it; it stands on the pending list (dowse:sizing:rc_gate).

With the capacitor on VDD a supply fall reaches s2 through the gate. The bench supplystep holds
IP at the DC level at tt and lets VDD fall from 1.32 V to 1.08 V in 1 us: the row's current
peaks at 9.18 uA against 4.0 uA at rest, 3.92 pC more passes through the row than with the
capacitor on VSS, and the row settles within 1% in 2.1 us (after extraction,
``doc/a2/supply_step_extracted.txt``). No row of the specification drives VDD, so this is a
figure for the datasheet.

Working runs with every cell extracted weighed the number of devices and the resistor against
T1 and A2's margin (scripts of the loop bench and the a2 bench on extracted netlists, whose
printouts were not kept):

.. list-table::
   :header-rows: 1

   * - devices of 40/8 um, R
     - least T1, deg
     - least A2 margin, deg
   * - 10, 4.0 kOhm
     - 47.5
     - 50.4
   * - 12, 4.0 kOhm
     - 47.3
     - not kept
   * - 10, 4.5 kOhm
     - 45.8
     - not kept
   * - 10, 3.0 kOhm
     - not kept
     - 43.4
   * - 8, 3.5 kOhm
     - not kept
     - 44.5
   * - 12, 3.0 kOhm
     - not kept
     - 45.3
   * - 9, 3.5 kOhm
     - 48.6
     - 46.1
   * - 9, 3.75 kOhm
     - 47.9
     - 47.8
   * - 10, 3.5 kOhm (drawn)
     - 49.1
     - 47.2

A smaller resistor gives T1 and costs A2's margin; more gate lowers the RC's zero but adds its
own load on s2. Ten devices at 3.5 kOhm hold both with two degrees or more to spare, and the
term at fast_hot stays within its share.

The A2 term
-----------

The conductance that A2 adds at IP has three parts (architecture, A2, the m-ratio loop, and
DR-20). The
error on s2 is set by the current that MO must carry, its own drain current and the row's
m·sC·v less what the RC takes, and A2's loop divides it:

    Y(A2) = (gds(MO) + Y(RC) - jω·m·C) / (1 + T)

The third part is m·gm1·dVos/dVcm, the offset's slope over the level. The pair's offset is a
threshold difference and does not move. The sinks' and the mirror's offsets are currents,
referred to the input by the pair's gm, and they move with the tail's current as the level
moves the tail's VSD. ``dowse a2`` takes each group's Pelgrom sigma and the tail's output
conductance from the tables and prints the sigma of the term and the common-mode rejection,
82 to 88 dB by the kit's models. With every PMOS output conductance at the NMOS value (the
plan's rule for the lv PMOS), the tail's conductance is 15 times higher, and the term's sigma
would be 27 to 76 nS.

At DC, Y(RC) is the slope of the gate capacitor's leakage over v(s2), which A2's loop divides like
MO's gds. At fast_hot the leakage falls from 646 nA to 105 nA over the swing, about 1.35 uS, and
with 66.7 dB of loop gain that alone is about 0.6 nS at IP. The tables carry no gate current, so
``dowse a2`` leaves this part out (0.25 nS predicted against 0.85 nS in the bench at fast_hot).

The bench ``a2term`` measures the term with A2 as drawn. It holds IP at the DC level with an AC
source and drives g from a controlled source that keeps vc on IP. It runs one copy twice: once
with s2 left to A2, and once with a switch closed from s2 to an ideal copy of vc. The difference
of the currents into x, which M3 returns to IP in the block, is the term. A first version
subtracted two copies, and over mismatch that measured the two copies' follower rows: with A2
ideal in both, its "term" had a sigma of 7.8 nS at tt. Both runs of one copy share the mismatch
sample, so the difference is A2's alone.

Benches
-------

``make a2-bench`` runs four benches of ``signoff/capmult.toml`` with ``signoff sim``, on the
schematic and after extraction: a2, a2term and rc at the five corners, supplystep at tt, bench a2
over 40 mismatch samples at tt, and bench a2term over 120 samples at tt and slow_cold. It holds
each result against the prediction and runs ``dowse a2cases`` (``doc/a2/``, generated). The parts
of the core that are not drawn yet are ideal: g comes from a clamped controlled source that
holds vc on IP, x is held at VDD - 0.2 V, the sinks at vc and vr are 0.4 uA sources, and 0.25 uA
comes into ibias.

- ``a2`` (``benches/a2_cell.sp``) runs three copies of A2 with the follower row, the base
  capacitors and capmult_rc, with IP at the DC level and 0.2 V either side. Each loop is closed
  at DC by a large inductor from s2 to A2's - input and opened at AC by a large capacitor, so
  the loop gain is -v(s2)/v(inn). The deck writes each loop to a file, and a post script
  (``dowse.simulation.loopdata``) reads every crossing of unity and prints the least margin, the
  first crossing as fu, the number of crossings and the frequency of the worst. The deck prints
  the gain at 100 Hz, the offset and the supply at the DC level, the well's drop below tr at each
  level, and the tail's headroom at the top. Each RC has a supply source of its own, so A2's
  supply leaves out the gate current, which the deck prints apart (a2_rc_gate_*_na).
- ``a2term`` (``benches/a2_term.sp``) prints the term at 100 Hz and 100 kHz, the ratio error it
  adds to Ceq, and the phase at 100 Hz that the term gives with the vc sink, the IP sink and
  M3's drain at their shares (3.5 nS).
- ``rc`` (``benches/rc_cell.sp``) drives three copies of capmult_rc at the bottom of the swing,
  the DC level and the top, and prints the gate current, the capacitance at 100 kHz, and the
  series resistance and capacitance at 3 MHz.
- ``supplystep`` (``benches/supply_step.sp``) holds IP at the DC level and lets VDD fall from
  1.32 V to 1.08 V in 1 us, with the RC as drawn and, in a second copy, with its capacitor on VSS,
  and prints the row's current at rest, at its peak and at the end, the charge that the fall
  pulls through the row, and the time the row takes to settle within 1%.

``dowse a2cases tests/cases/a2 --design designs/capmult_m9.toml`` runs the fixed cases on the
schematic: the term at tt and slow_cold with 2 mV in series with one device's gate, and a 10 kHz,
200 mV transient at slow_cold with the M2 row's drains on a source of their own, whose current's
THD (nine harmonics over the last two of five periods) it prints. It also reads the well current
at every corner and the term for 2 mV on one device of each matched pair, scaled to that pair's
Pelgrom sigma.

The comparison uses the plan's 5 degrees on phase margin, and of its own 3 dB on gain, 10% on
fu, 30% on the offset's sigma, 5% on the well's drop (R·I from the resistor's corner), 5% on the
supply, 10% on the RC's capacitance and resistance, and a factor of two on the A2 term and on its
sigma over the samples. ``make test`` runs the comparison again from the committed printouts, and
``dowse gate`` fails it when a row misses with no ``dowse:predict`` or ``dowse:sizing`` row of
the pending list naming it, or when a listed row holds everywhere.

Results
-------

All figures come from one run of ``make a2-bench`` (``doc/a2/extracted.txt``,
``doc/a2/terms_extracted.txt``, ``doc/a2/supply_step_extracted.txt``, ``doc/a2/cases.txt`` and
``doc/a2/compare_*.txt``), after extraction unless said otherwise. Gain and fu are ranges over
the three levels, the margin is the least over them, and every loop crossed unity once.

.. list-table::
   :header-rows: 1

   * - corner
     - supply
     - gain at 100 Hz
     - fu
     - margin
     - term at 100 Hz
     - phase at 100 kHz from the term
   * - tt
     - 2.36 uA
     - 83.9 to 86.4 dB
     - 1.67 to 1.84 MHz
     - 59.3 deg
     - -0.018 nS
     - 0.49 deg
   * - slow_cold
     - 2.39 uA
     - 84.8 to 87.7 dB
     - 2.07 to 2.38 MHz
     - 63.8 deg
     - 0.036 nS
     - 0.48 deg
   * - fast_hot
     - 2.33 uA
     - 64.2 to 66.7 dB
     - 1.18 to 1.33 MHz
     - 48.8 deg
     - 0.851 nS
     - 0.55 deg
   * - slow_hot
     - 2.36 uA
     - 61.3 to 72.7 dB
     - 0.83 to 1.28 MHz
     - 51.0 deg
     - 0.179 nS
     - 0.81 deg
   * - fast_hot_low
     - 2.31 uA
     - 57.7 to 66.0 dB
     - 0.90 to 1.30 MHz
     - 47.2 deg
     - 0.740 nS
     - 0.59 deg

The phase at 100 kHz is the term at 100 kHz over ωCeq, with the corner's cmim case. The RC, from
the same run (bench rc), at the bottom of the swing, the DC level and the top:

.. list-table::
   :header-rows: 1

   * - corner
     - capacitance at 100 kHz
     - resistance at 3 MHz
     - gate current
   * - tt
     - 38.8, 38.3, 36.5 pF
     - 3.50 kOhm
     - 111, 45, 13 nA
   * - slow_cold
     - 38.1, 37.1, 31.8 pF
     - 3.81 kOhm
     - 20, 7.3, 1.3 nA
   * - fast_hot
     - 38.8, 38.9, 38.2 pF
     - 3.22 kOhm
     - 646, 287, 105 nA
   * - slow_hot
     - 36.9, 35.8, 32.4 pF
     - 3.91 kOhm
     - 36, 13, 3.1 nA
   * - fast_hot_low
     - 38.9, 38.4, 36.5 pF
     - 3.21 kOhm
     - 346, 133, 38 nA

The resistance at 3 MHz is the rppd alone, because the models leave out the channel's
resistance; the model of ``dowse a2`` adds 26 to 156 Ohm for it. The supply fall pulls 3.92 pC
through the row at tt (3.90 pC on the schematic), against -0.01 pC with the capacitor on VSS.

Over 120 mismatch samples the term has a sigma of 2.72 nS at tt and 4.88 nS at slow_cold, from
-6.63 to 8.31 nS and from -12.49 to 15.02 nS, against 3.06 and 7.46 nS predicted. Samples 1 to
40 alone give 3.03 and 5.07 nS. With the other shares at their budgets the phase at 100 Hz lies
within -92.74 to -79.46 degrees at tt and -96.93 to -75.13 degrees at slow_cold, and it leaves
-100 to -80 degrees in 1 sample of 120 at tt and 3 of 120 at slow_cold. On the schematic the
spread is larger, 3.26 and 5.99 nS, with 2 and 8 samples of 120 outside; why the schematic
spreads more than the extracted cell was not worked out. The review measured 2.58 and 4.75 nS
over 120 samples of the earlier A2, and 2.70 nS at tt over 100 samples of the version with the
cascodes at 0.5 um and the load mirror at 1.5 um. The phase_yield row asks 36 of 40 at tt, which
the whole block's Monte Carlo will measure. The offset at the DC level has a sigma of 1.59 mV
over 40 samples against 1.84 mV predicted.

The fixed cases (``doc/a2/cases.txt``, and ``tests/test_a2cases.py``), on the schematic:

.. list-table::
   :header-rows: 1

   * - case
     - term at tt
     - term at slow_cold
     - THD of the M2 current at slow_cold
   * - none
     - -0.018 nS
     - 0.036 nS
     - -77.0 dB
   * - 2 mV on MPB_1, a pair device
     - 0.256 nS
     - 2.322 nS
     - -61.0 dB
   * - 2 mV on MN4, a fold sink
     - 1.042 nS
     - 4.204 nS
     - -54.6 dB

2 mV is more than one sigma of the threshold difference of the pair (0.77 mV) and of the sinks
(1.07 mV). Scaled to one sigma, the runs of ``dowse a2cases`` put the largest parts of the spread
in the NMOS boosters (2.0 nS at tt, 3.4 nS at slow_cold), the sinks (0.6 and 2.2 nS) and the
load mirror (1.5 and 0.5 nS), and their root sum of squares, 2.6 nS at tt and 4.2 nS at
slow_cold, is a second estimate of the sigma that the 120 samples give. The model's spread holds
the pair, the sinks and the mirror only. How a booster's offset reaches the term was not worked
out: it moves the fold node by its own offset, and 2 mV there gives about the same term as 2 mV
on a sink, where the sink's output conductance alone would give a fiftieth.

Stability
---------

The first crossing of unity alone hid a resonance of the first A2's PMOS boosters near 38 MHz
(DR-27), so the bench reads every crossing. The 20 fF on each PMOS booster's output removed it.
Extraction then showed one of the NMOS boosters. With 0.56/16 um NMOS boosters the schematic
crossed once, but the extracted cell crossed three times at tt, fast_hot and slow_hot, the
second time near 8 MHz with the margin past -80 degrees. Wiring of the extracted size added to
the schematic one node at a time located it at the NMOS boosters' outputs gna and gnb. The
boosters' gate capacitance on the fold node put the cascode's source pole near the boosters'
unity-gain frequency. At 0.28/8 um with 10 fF on each output, every loop crosses once on the
schematic and after extraction.

fu(A2) and T1
-------------

The plan asks fu(A2) of 3.4 MHz or more, so that the term's phase at 100 kHz stays within its
1.5 degrees. After extraction fu is now 0.83 MHz to 2.38 MHz, under 3.4 MHz at every corner.
That is the price of T1 (DR-34). A faster A2 made T1 worse in the review's runs, because A2's
phase near T1's crossover is set by its fold and mirror poles; what T1 needs is the RC's zero at
or below A2's crossover, which the larger capacitor and the 25 fF of Cc give. The term measured
at 100 kHz turns the phase by 0.81 degrees at most, inside its 1.5, because the RC takes most of
m·C from the error on s2.

Attempts 1 to 4 below were made on the earlier A2 (Cc 15 fF, cascodes at L = 1 um, 10 pF of
cmim and 9 kOhm on s2), each a working run of the a2 bench, on the schematic with the extracted
wiring added by hand, and the last one after extraction. They raised fu by at most 28% at tt and
cost margin at the fast corners. Attempt 5 is the repair on this page.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - result
   * - 1
     - tail of 0.8 uA with Cc of 25 fF (schematic)
     - fu up by 28% at tt but down by 12% at fast_hot, least margin 32.5 degrees at fast_hot_low
   * - 2
     - Cc of 8 fF (schematic with the wiring)
     - fu up by 11% to 14%, least margin 44.0 degrees at fast_hot
   * - 3
     - MO of 1.0/2 um (schematic)
     - fu up by 1% to 4%, margins within 1.5 degrees
   * - 4
     - Cc of 22 fF, RC of 7.5 kOhm (after extraction)
     - fu down by 9% to 11%, least margin 43.7 degrees at fast_hot
   * - 5
     - cascodes at 0.5 um, load mirror at 1.5 um, Cc 25 fF, 3.5 kOhm into 3,200 um2 of PMOS gate
       (after extraction, every cell extracted)
     - fu 0.83 to 2.38 MHz, least margin 47.2 degrees, T1 49.1 degrees or more with the A1 of
       that time (50.9 or more after A1's repair at the corners, the A1 page)

What holds and what does not
----------------------------

What holds after extraction: the margin at every corner and level (47.2 degrees or more, one
crossing each), the supply (2.39 uA at most, the RC's gate current apart), the nominal term
(0.85 nS at most against its 1 nS share), its phase at 100 kHz (0.81 degrees at most against
1.5), the term's sigma and the offset's sigma against their predictions, and the RC's
capacitance and resistance against the model at every level but the top at slow_cold. The gain
at 100 Hz is 66.0 dB or more at the DC level, where the plan asks about 64 dB.

Each of these is a row of the pending list, with its figure:

- fu(A2) under 3.4 MHz at every corner (above).
- The gain at 100 Hz at the bottom of the swing, 57.7 dB at fast_hot_low and 61.3 dB at slow_hot,
  where MO nears triode.
- The well's drop below the tail at the DC level, 238.6 to 301.3 mV against 0.25 V to 0.3 V, and
  190 mV at the bottom of the swing at fast_hot_low. The rppd's corners move the drop of a fixed
  current by -10% to +12%, and the window is ±9% wide.
- The term's sigma over mismatch, 2.72 nS and 4.88 nS over 120 samples, past the 1 nS share, and
  the fixed cases at slow_cold (and the sink case at tt).
- With the PMOS output conductance budgeted, the term by the model at fast_hot_low, 1.65 nS.
- The RC's gate current, 0.29 uA at the DC level and 0.65 uA at the bottom of the swing at
  fast_hot, for which the plan's current budget has no share (dowse:sizing:rc_gate).
- The predictions of gain and of the nominal term, each past its tolerance at some corners, and
  of the RC's capacitance at the top of the swing at slow_cold, 28.6 pF against 31.8 pF
  (``doc/a2/compare_*.txt``).

Prediction after extraction
---------------------------

``dowse a2`` also predicts each figure with the wiring of the extracted cell, read by
``dowse.simulation.extracted`` as on the A1 page. The model's nodes take h, out (s2), the
greater of the fold nodes fa and fb and of pa and pb, the greater of the boosters' outputs gna
and gnb and of gpa and gpb, and oa for the mirror. The cell as drawn gives 18.5 fF on h,
14.6 fF on the NMOS fold nodes, 6.8 fF on the PMOS ones, 29.5 fF and 29.3 fF on the NMOS and
PMOS boosters' outputs and 12.0 fF on the mirror. The wiring lowers the predicted fu by 21% to
27%, to within 10% of the bench at every corner and level, and the predicted margin by 4 to 7
degrees, to within 5 degrees of the bench.

Layout
------


A2 is 4,032 um2 with 455 fF of wiring, of which about 140 fF sits on the well resistor's body,
and capmult_rc is 4,102 um2 with 382 fF of wiring, against 7,076 um2 for the earlier cmim RC
(``signoff run`` in ``make test``, figures capmult_a2.area_um2, capmult_rc.area_um2 and the
wiring_fF figures). The pair sits in a row of its own on its nw well, ABBA with a shorted
dummy at each end, with the replica beside it in the same well. The well resistor is drawn by
the kit's rppd PCell in 55 legs of 38.7 um under the transistor rows, and the five cmim
capacitors sit in notches beside the short rows.

In capmult_rc the ten PMOS devices stand in five rows of two in one n-well on VDD, 71 by 58 um.
Their gates meet on three gate bars, below the first row, between the second and third and
between the fourth and fifth, and their sources and drains reach ntap strips on VDD above the
first, third and fifth rows. The rppd stands beside the
well on the lowest gate bar's line, with a substrate tie above it. ``signoff run
signoff/capmult.toml`` passes DRC, LVS (34 devices and 6 ports for capmult_a2, 11 devices and 3
ports for capmult_rc) and extraction for both cells.
