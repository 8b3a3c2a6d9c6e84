A2, the m-ratio amplifier
=========================

A2 holds the common source s2 of the nine M2 units on vc, so that M2 carries exactly m times
M1's current (architecture, The block). It has one PMOS input pair, a gain-boosted folded
cascode and a common-source NMOS output MO, whose drain is s2 and which sinks the whole current
of the M2 row. A series RC from s2 to VSS, the cell capmult_rc, lets the row carry its share of
the signal above A2's bandwidth. ``dowse a2 designs/capmult_m9.toml`` sizes both cells from the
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
Stability). A 15 fF cmim from h to VSS sets the dominant pole with the wiring at h.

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
     - 13, 2 um
   * - cascodes MN5, MN6 and MP5, MP6
     - 0.25 uA
     - 20 and 26.5, 1 um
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
extraction, within A2's 2.5 uA.

The RC on s2
------------

Above A2's closed-loop bandwidth s2 is fed only by MO's current, so the M2 row stops carrying
m·ic, and that lag enters T1 (DR-22). 10 pF from s2 to VSS lets the row carry its current by
itself above about 1 MHz. The capacitor is two 5 pF cmim units, the same units as the base
capacitors, with their bottom plates (Metal5) on the node mid, and a 9 kOhm rppd (1 um wide,
34.8 um long) runs from mid to VSS. The bottom plate's capacitance to the substrate then sits
across the resistor and not on s2. The plates and the resistor take 6,700 um2, and the cell
7,076 um2 as drawn. The resistor puts a zero at 1.8 MHz behind the pole that the capacitor makes
with the row's conductance, so the capacitor costs A2's loop a phase dip of 14 to 18 degrees
near 1 MHz instead of a pole inside its crossover.

A MOS capacitor of the kit's lv PMOS was not used. With its gate on s2 and the rest on VDD, its
VSG at the top of the swing at slow_cold is 0.5 V, near its threshold.

The study behind DR-22 had 5 kOhm. In working runs of earlier versions of this A2 on the
schematic, A2's margin at the fast corners grew with the resistor, from 26 to 30 degrees at
3 kOhm and 30 to 36 degrees at 5 kOhm to 52 to 54 degrees at 10 kOhm, while T1 in the review's
T1 deck (its plan-like A1 with this A2 and RC on s2) fell from 46.9 to 54.9 degrees at 5 kOhm to
44.9 to 51.1 at 10 kOhm. 9 kOhm keeps A2 at 45 degrees or more after extraction, and the same T1
deck gives 45.1 to 51.7 degrees. A1's loop bench, which carries this cell and the RC, gives T1
35.3 to 44.2 degrees after extraction with the drawn A1 (``make a1-bench``, the A1 page).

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
84 to 89 dB by the kit's models. With every PMOS output conductance at the NMOS value (the
plan's rule for the lv PMOS), the tail's conductance is 15 times higher, and the term's sigma
would be 22 to 62 nS.

The bench ``a2term`` measures the term with A2 as drawn. It holds IP at the DC level with an AC
source and drives g from a controlled source that keeps vc on IP. It runs one copy twice: once
with s2 left to A2, and once with a switch closed from s2 to an ideal copy of vc. The difference
of the currents into x, which M3 returns to IP in the block, is the term. A first version
subtracted two copies, and over mismatch that measured the two copies' follower rows: with A2
ideal in both, its "term" had a sigma of 7.8 nS at tt. Both runs of one copy share the mismatch
sample, so the difference is A2's alone.

Benches
-------

``make a2-bench`` runs two benches of ``signoff/capmult.toml`` with ``signoff sim`` at the five
corners, on the schematic and after extraction, bench a2 over 40 mismatch samples at tt and
bench a2term over 40 samples at tt and slow_cold. It holds each result against the prediction
and runs ``dowse a2cases`` (``doc/a2/``, generated). The parts of the core that are not drawn
yet are ideal: g comes from a clamped controlled source that holds vc on IP, x is held at
VDD - 0.2 V, the sinks at vc and vr are 0.4 uA sources, and 0.25 uA comes into ibias.

- ``a2`` (``benches/a2_cell.sp``) runs three copies of A2 with the follower row, the base
  capacitors and capmult_rc, with IP at the DC level and 0.2 V either side. Each loop is closed
  at DC by a large inductor from s2 to A2's - input and opened at AC by a large capacitor, so
  the loop gain is -v(s2)/v(inn). The deck writes each loop to a file, and a post script
  (``dowse.simulation.loopdata``) reads every crossing of unity and prints the least margin, the
  first crossing as fu, the number of crossings and the frequency of the worst. The deck prints
  the gain at 100 Hz, the offset and the supply at the DC level, the well's drop below tr at each
  level, and the tail's headroom at the top.
- ``a2term`` (``benches/a2_term.sp``) prints the term at 100 Hz and 100 kHz, the ratio error it
  adds to Ceq, and the phase at 100 Hz that the term gives with the vc sink, the IP sink and
  M3's drain at their shares (3.5 nS).

``dowse a2cases tests/cases/a2 --design designs/capmult_m9.toml`` runs the fixed cases on the
schematic: the term at tt and slow_cold with 2 mV in series with one device's gate, and a 10 kHz,
200 mV transient at slow_cold with the M2 row's drains on a source of their own, whose current's
THD (nine harmonics over the last two of five periods) it prints. It also reads the well current
at every corner and the term for 2 mV on one device of each matched pair, scaled to that pair's
Pelgrom sigma.

The comparison uses the plan's 5 degrees on phase margin, and of its own 3 dB on gain, 10% on
fu, 30% on the offset's sigma, 5% on the well's drop (R·I from the resistor's corner) and a
factor of two on the A2 term and on its sigma over 40 samples.

Results
-------

All figures come from one run of ``make a2-bench`` (``doc/a2/extracted.txt``,
``doc/a2/terms_extracted.txt``, ``doc/a2/cases.txt`` and ``doc/a2/compare_*.txt``), after
extraction unless said otherwise. Gain and fu are ranges over the three levels, the margin is
the least over them, and every loop crossed unity once.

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
     - 84.1 to 86.7 dB
     - 3.24 to 3.62 MHz
     - 57.6 deg
     - -0.032 nS
     - 0.66 deg
   * - slow_cold
     - 2.39 uA
     - 86.1 to 89.2 dB
     - 3.87 to 4.44 MHz
     - 62.1 deg
     - 0.028 nS
     - 0.59 deg
   * - fast_hot
     - 2.33 uA
     - 62.6 to 64.5 dB
     - 2.31 to 2.63 MHz
     - 45.1 deg
     - 0.366 nS
     - 0.84 deg
   * - slow_hot
     - 2.36 uA
     - 59.3 to 69.2 dB
     - 1.43 to 2.38 MHz
     - 58.3 deg
     - 0.267 nS
     - 0.95 deg
   * - fast_hot_low
     - 2.31 uA
     - 56.7 to 64.0 dB
     - 1.67 to 2.57 MHz
     - 45.4 deg
     - 0.501 nS
     - 0.87 deg

The phase at 100 kHz is the term at 100 kHz over ωCeq, with the corner's cmim case. Over 40
mismatch samples the term has a sigma of 2.08 nS at tt and 4.01 nS at slow_cold (2.67 and
4.76 nS on the schematic), against 2.49 and 6.12 nS predicted. With the other shares at their
budgets the phase at 100 Hz stays within -90.6 to -82.5 degrees at tt and -92.8 to -80.6
degrees at slow_cold, so all 40 samples would keep it inside -100 to -80 degrees. On the
schematic one sample of 40 at slow_cold reaches -79.2 degrees. That is the cell's share of the
phase_yield row, which the whole block's Monte Carlo will measure. The offset at the DC level has
a sigma of 1.78 mV over 40 samples against 1.56 mV predicted.

The fixed cases (``doc/a2/cases.txt``, and ``tests/test_a2cases.py``):

.. list-table::
   :header-rows: 1

   * - case
     - term at tt
     - term at slow_cold
     - THD of the M2 current at slow_cold
   * - none
     - -0.032 nS
     - 0.028 nS
     - -77.6 dB
   * - 2 mV on MPB_1, a pair device
     - 0.243 nS
     - 2.314 nS
     - -60.7 dB
   * - 2 mV on MN4, a fold sink
     - 1.031 nS
     - 4.209 nS
     - -54.5 dB

2 mV is more than one sigma of the threshold difference of the pair (0.77 mV) and of the sinks
(1.07 mV). Scaled to one sigma, the
runs of ``dowse a2cases`` put the largest parts of the spread in the NMOS boosters (2.0 nS at tt,
3.4 nS at slow_cold), the sinks (0.6 and 2.2 nS) and the load mirror (1.1 and 0.4 nS), and their
root sum of squares, 2.4 nS at tt and 4.2 nS at slow_cold, is a second estimate of the sigma that
the 40 samples give. The model's spread holds the pair, the sinks and the mirror only. How a
booster's offset reaches the term was not worked out: it moves the fold node by its own offset,
and 2 mV there gives about the same term as 2 mV on a sink, where the sink's output conductance
alone would give a fiftieth.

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

Attempts at fu(A2)
------------------

The plan asks fu(A2) of 3.4 MHz or more, so that the term's phase at 100 kHz stays within its
1.5 degrees. After extraction fu is 1.43 MHz to 4.44 MHz, under 3.4 MHz at four corners,
mostly because the pair's gm in weak inversion falls by a fifth to a third at 125 C and MO
leaves saturation at the bottom of the swing at 1.08 V. The measured term at 100 kHz still
turns the phase by 0.95 degrees at most, because the RC on s2 takes part of m·C from the error
on s2. Each attempt was a working run of the a2 bench, on the schematic with the extracted
wiring added by hand, and the last one after extraction.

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

What holds and what does not
----------------------------

What holds after extraction: the margin at every corner and level (45.1 degrees or more, one
crossing each), the supply (2.39 uA at most), the nominal term (0.50 nS at most against its
1 nS share), its phase at 100 kHz (0.95 degrees at most against 1.5), the term's sigma against
its prediction, and the offset's sigma. The gain at 100 Hz is 63.9 dB or more at the DC level,
where the plan asks about 64 dB.

Each of these is a row of the pending list, with its figure:

- fu(A2) under 3.4 MHz at four corners (above).
- The gain at 100 Hz at the bottom of the swing, 56.7 dB at fast_hot_low and 59.3 dB at slow_hot,
  where MO nears triode.
- The well's drop below the tail at the DC level, 238.6 to 301.3 mV against 0.25 V to 0.3 V, and
  190 mV at the bottom of the swing at fast_hot_low. The rppd's corners move the drop of a fixed
  current by -10% to +12%, and the window is ±9% wide.
- The term's sigma over mismatch, 2.1 nS and 4.0 nS, past the 1 nS share, and the fixed cases at
  slow_cold (and the sink case at tt), although all 40 samples keep the phase inside its row.
- With the PMOS output conductance budgeted, the term by the model at fast_hot_low, 1.23 nS.
- The predictions of gain, margin, fu and the nominal term, each past its tolerance at some
  corners (``doc/a2/compare_*.txt``).

Prediction after extraction
---------------------------

``dowse a2`` also predicts each figure with the wiring of the extracted cell, read by
``dowse.simulation.extracted`` as on the A1 page. The model's nodes take h, out (s2), the
greater of the fold nodes fa and fb and of pa and pb, the greater of the boosters' outputs gna
and gnb and of gpa and gpb, and oa for the mirror. The cell as drawn gives 19.4 fF on h, 16.9 fF
to 17.5 fF on the NMOS fold nodes and 14.1 fF to 17.4 fF on the PMOS boosters' outputs. The
wiring lowers the predicted fu by 29% to 41%, to within 10% of the bench except at slow_cold
and at the top of the swing at fast_hot_low.

Layout
------

A2 is 4,032 um2 with 461 fF of wiring, of which about 140 fF sits on the well resistor's body,
and capmult_rc is 7,076 um2 (``signoff run``, figures capmult_a2.area_um2 and
capmult_rc.area_um2). The pair sits in a row of its own on its nw well, ABBA with a shorted
dummy at each end, with the replica beside it in the same well. The well resistor is drawn by
the kit's rppd PCell in 55 legs of 38.7 um under the transistor rows, and the five cmim
capacitors sit in notches beside the short rows. ``signoff run signoff/capmult.toml`` passes
DRC, LVS (34 devices and 6 ports for capmult_a2, 3 devices and 2 ports for capmult_rc) and
extraction for both cells.
