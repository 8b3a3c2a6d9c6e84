A2, the m-ratio amplifier
=========================

A2 holds the common source s2 of the nine M2 units on vc, so that M2 carries exactly m times
M1's current (architecture, The block). It is an amplifier with an NMOS and a PMOS input pair, a
gain-boosted folded cascode and a common-source NMOS output MO, whose drain is s2 and which
sinks the whole current of the M2 row. ``dowse a2 designs/capmult_m9.toml`` sizes the cell from
the gm/ID tables and prints its predicted loop at every corner. ``make`` writes its netlist
(``views/capmult_a2.spice``, generated) and its layout.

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

The PMOS pair (MPA, MPB) sits on a 0.5 uA PMOS tail and the NMOS pair (MNA, MNB) on a 0.5 uA
NMOS tail. At the bottom of the swing only the PMOS pair conducts and at the top at 1.08 V only
the NMOS pair, so the stage's gm varies by up to two over the swing. A2 needs no constant-gm
scheme, because its gain is taken at the least gm and its margin at the greatest. Both pairs
fold into NMOS sinks of 0.5 uA (MN3, MN4) with NMOS cascodes (MN5, MN6), and a low-voltage
cascoded PMOS mirror (MP3 to MP6) gives the single-ended output h. A 100 fF cmim from h to VSS
sets the dominant pole.

Each of the four cascodes has its own booster, one transistor with a current-source load:
MGNA and MGNB are NMOS devices with their gates on the NMOS fold nodes fa and fb, MGPA and MGPB
PMOS devices on pa and pb. A first version let MN5 share MN6's booster and MP5 share MP6's.
The mirror side then moved with the output through the shared gate, and the loop gain at tt
was 57 dB in a working run, against 90 dB once each cascode had its own booster. With a booster
of its own each side also sits at the same fold voltages, so the two sinks see the same VDS and
add no systematic offset.

MO is a common-source NMOS at the 3.6 uA of the M2 row, so h sits at VGS(MO). This sets the
headroom of the folded cascode. Below h the NMOS side needs fb, which is VGS(MGNB), plus the
VDSsat of MN6. Above h the PMOS side needs VDD - VSG(MGPB) less the VSDsat of MP6. Both boosters
run near weak inversion (gm/ID 20) to keep the fold nodes close to the rails, and MO at gm/ID 10
lifts h. ``dowse a2`` prints both margins: 30 to 55 mV on the NMOS side (least at fast_hot) and
39 mV on the PMOS side at slow_cold, which is the tight corner.

Sizes
-----

Every device is sized at tt and 27 C from its current and gm/ID. The pairs are at L = 2 um
(gm/ID 24 for the PMOS pair, 26 for the NMOS pair), each device in two halves for a common
centroid. The NMOS mirrors and sinks are at gm/ID 22 and L = 8 um, so that the sinks stay in
weak inversion with their drains at the low fb of the hot corners. The PMOS tail and bias
mirrors are at gm/ID 12 and L = 8 um, the PMOS load mirror at gm/ID 10 and L = 2 um, the
cascodes at gm/ID 20 and L = 1 um, the boosters at gm/ID 20 and L = 2 um with 0.1 uA each, and
MO at gm/ID 10 and L = 1 um. The cell takes 2.40 uA by design, its reference included.

The input offset is set by the pairs, the sinks and the load mirror, whose gm are all close to
that of one pair. With the tables' Pelgrom coefficients ``dowse a2`` predicts a sigma of
1.8 mV at the DC level, which is a Ceq error of about 4% (gm/ID of M1 near 23). The pairs'
halves and the long NMOS sinks carry most of the area for it.

The A2 term
-----------

The plan takes the conductance that finite A2 gain adds at IP as m·gm1/|A2| and asks about
102 dB at 100 Hz for its 1 nS share (DR-18). That holds for an A2 whose output is a voltage
source. With MO, s2 is fed by a current. The M2 units share g with M1, so the row follows g as
M1 does, and the error on s2 is set by the current that MO must carry: its own drain current
gds(MO)·v(s2) and the signal current m·sC·v. The term is therefore

    Y(A2) = (gds(MO) - jω·m·C) / (1 + T)

with T the loop gain of A2 with the M2 row. Below A2's dominant pole its real part is about
gds(MO)/T, so about 64 dB meets the 1 nS share with gds(MO) near 1.5 uS. Above it the capacitor's part turns into a
conductance m·ω²·C/ωu, a phase error at 100 kHz of about atan(0.9·f/fu). A kit deck with
controlled sources in place of A2 gives 68.6 nS for a voltage output of 63 dB and 0.00 nS for
a transconductance output of the same loop gain (design review page, finding A2-1).

The bench ``a2term`` measures the term with A2 as drawn. It holds IP at the DC level with an
AC source and drives g from a controlled source that keeps vc on IP, in two copies of the
follower row and base capacitors: one with A2 on s2 and one with s2 held on vc by an ideal
source. The difference of the currents into x, which M3 returns to IP in the block, is the A2
term. ``tests/test_a2.py`` runs the same deck at tt and holds it against ``dowse a2``'s
prediction and against m·gm1/|A2|, each to a factor of two. Both miss, and both stand as strict
xfails and pending rows: m·gm1/|A2| is 8.6 nS at tt and the bench gives 0.026 nS, and the
model's 0.12 nS leaves out A2's common-mode gain, which gives the simulated term either sign.

Benches
-------

``make a2-bench`` runs two benches of ``signoff/capmult.toml`` with ``signoff sim`` at the five
corners, first on the schematic and then on the extracted cells, and A2's bench again over 40
mismatch samples at tt. It holds each result against the prediction (``doc/a2/``, generated).
The parts of the core that are not drawn yet are ideal in both benches: g comes from a clamped
controlled source that holds vc on IP, x is held at VDD - 0.2 V, the sinks at vc and vr are
0.4 uA sources, and 0.25 uA comes into ibias.

- ``a2`` (``benches/a2_cell.sp``) runs three copies of A2 with the follower row and the base
  capacitors, with IP at the DC level and 0.2 V either side. Each loop is closed at DC by a
  large inductor from s2 to A2's - input and opened at AC by a large capacitor there, so the
  loop gain is -v(s2)/v(inn). It prints the gain at 100 Hz, the unity-gain frequency and the
  phase margin of each copy, the offset v(s2) - v(vc) at the DC level and the supply current.
- ``a2term`` (``benches/a2_term.sp``) prints the A2 term at 100 Hz, the ratio error it adds to
  Ceq at 100 Hz and the term at 100 kHz.

The comparison uses the plan's 5 degrees on phase margin, and of its own 3 dB on gain, 10% on
the unity-gain frequency, 30% on the offset's sigma (the sigma of 40 samples is itself good to
about 11%) and a factor of two on the A2 term.

Results
-------

The figures below come from one run of ``make a2-bench``. Its printouts and comparisons are
``doc/a2/schematic.txt``, ``doc/a2/extracted.txt``, ``doc/a2/offsets_*.txt`` and
``doc/a2/compare_*.txt``. The gain is the range over the three levels of IP, the unity-gain
frequency is at the DC level, and the margin is the least over the three levels.

.. list-table::
   :header-rows: 1

   * - corner
     - supply
     - gain at 100 Hz, predicted
     - gain at 100 Hz, extracted
     - fu, predicted
     - fu, extracted
     - margin, schematic
     - margin, extracted
     - A2 term, extracted
   * - tt
     - 2.46 uA
     - 79.8 to 81.1 dB
     - 83.9 to 85.9 dB
     - 6.38 MHz
     - 5.45 MHz
     - 72.0 deg
     - 66.3 deg
     - 0.020 nS
   * - slow_cold
     - 2.24 uA
     - 72.0 to 78.1 dB
     - 82.1 to 85.5 dB
     - 6.48 MHz
     - 5.43 MHz
     - 74.3 deg
     - 70.4 deg
     - -0.158 nS
   * - fast_hot
     - 2.76 uA
     - 70.4 to 70.9 dB
     - 74.8 to 75.4 dB
     - 5.70 MHz
     - 5.06 MHz
     - 70.0 deg
     - 61.8 deg
     - 0.041 nS
   * - slow_hot
     - 2.44 uA
     - 72.2 to 75.5 dB
     - 74.5 to 78.5 dB
     - 4.41 MHz
     - 3.77 MHz
     - 74.6 deg
     - 69.9 deg
     - 0.051 nS
   * - fast_hot_low
     - 2.67 uA
     - 68.0 to 70.7 dB
     - 71.6 to 74.4 dB
     - 5.56 MHz
     - 4.81 MHz
     - 70.3 deg
     - 63.0 deg
     - 0.107 nS

The gain on the schematic is within 0.4 dB of the extracted gain everywhere. The least
unity-gain frequency over the swing is 2.34 MHz after extraction (slow_hot, bottom of the
swing), and the term at 100 kHz is 0.94 to 1.55 uS, a phase error at 100 kHz of 0.9 to 1.3
degrees. The offset at the DC level has a sigma of 1.76 mV over the 40 samples on the schematic
and 2.12 mV after extraction, against 1.79 mV predicted. The systematic offset is below 26 uV.

What holds: the margin is 61.8 degrees or more at every corner and level after extraction, the
simulated A2 term stays within 0.16 nS of zero against its 1 nS share, and the offset's sigma is
within its tolerance of the prediction.

What does not:

- The plan's 102 dB. The loop gain at 100 Hz is 71.6 dB to 86.1 dB. For the reason above this
  is not a fault of the cell, but the plan asks it, so it stands in the pending list until the
  plan takes up finding A2-1.
- The A2 term by the model with PMOS output conductance budgeted at the NMOS value, 1.19 nS at
  slow_cold and 1.005 nS at fast_hot_low, past the 1 nS share. The model reads the gain 2.3 dB
  to 10.4 dB below the bench, most at slow_cold. MN6 and the boosters are 0.28 um to 0.37 um
  wide, and the tables, swept at one 2 um finger, read their output conductance too high.
- The margin model, 4.2 to 6.8 degrees above the schematic bench, past the plan's 5 degrees.
  With the extracted wiring (below) it is still 5.7 to 7.2 degrees above the bench after
  extraction at fast_hot and fast_hot_low, and it puts fu there 10% to 15% low.
- The supply, 2.24 uA to 2.76 uA. With A1 at up to 13.3 uA, the 12.8 uA core and IBIAS, about
  0.6 uA of the supply row is left for the boosters of the sinks and the bias section.

Each miss is a row of the pending list.

Prediction after extraction
---------------------------

``dowse a2`` also predicts each figure with the wiring of the extracted cell (``signoff
extract``), read by ``dowse.simulation.extracted`` as on the A1 page. The model's nodes take h,
out (s2), the greater of the fold nodes fa and fb and of pa and pb, the greater of the boosters'
outputs gna and gnb and of gpa and gpb, and oa for the mirror. Coupling between two nets counts
as a load to ground on both, which is rough for the 8.6 fF between fb and gnb, the input and
output of one booster. The cell as drawn gives 27.5 fF on h, 17.7 fF to 27.2 fF on the fold and
booster nodes and 10.3 fF on oa.

In the same run of ``make a2-bench`` the prediction without wiring was 5.9 to 14.7 degrees
above the bench after extraction, and with it the margin holds within 5 degrees at tt,
slow_cold and slow_hot and is 5.7 to 7.2 degrees high at the fast corners. fu falls with the
wiring by the ratio of the capacitance at h, from 9% to 29% high to within 10% except at the
fast corners. Gain and the A2 term barely move. Both predictions stand in
``doc/a2/compare_schematic.txt`` and ``doc/a2/compare_extracted.txt``, each row held to the
prediction of its own view. Note that the bench ``a2`` still reads only the first crossing of
unity (design review DR-27).

Attempts at the margin after extraction
---------------------------------------

Each attempt was run with the bench ``a2`` after extraction. Only the last one's printouts are
kept, the others were working runs.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - least margin after extraction
   * - 1
     - Cc = 50 fF, sinks of 0.5 uA, boosters of 0.1 uA
     - 31.1 degrees at fast_hot (schematic 56.2)
   * - 2
     - Cc = 100 fF, boosters of 0.05 uA, sinks of 0.4 uA
     - 26.8 degrees at fast_hot
   * - 3
     - Cc = 100 fF, boosters of 0.1 uA, sinks of 0.4 uA
     - 40.3 degrees at fast_hot
   * - 4
     - Cc = 100 fF, boosters of 0.1 uA, sinks of 0.5 uA (this page)
     - 61.8 degrees at fast_hot

Attempts 2 and 3 drew 0.5 uA and 0.3 uA less at tt and gained up to 5.5 dB there. After
extraction the wiring on the boosters' gates and on the fold nodes slows the boosters and the
fold-node poles, and their doublets moved in on A2's unity-gain frequency. Attempt 4 keeps the
faster boosters and cascodes, and its fu at tt is about 40% below attempt 1's.

Layout
------

The cell is 1,652.8 um2 with 244 fF of wiring (``signoff run``, figures capmult_a2.area_um2 and
capmult_a2.wiring_fF). A1 and A2 share one floorplan and one router in ``dowse.layout``. The
devices sit in rows by type and well, the two pairs in rows of their own, each unit ordered ABBA
with a shorted dummy at each end, and every device lies within 20 um of a tap of its well. A
pair is never split by a tap. Because Cc's bottom plate is on VSS, the floorplan may also put the
capacitor in a notch beside the short rows, and it picks the place of least area. Extraction
adds 12 fF from h to VSS beside Cc. ``signoff run signoff/capmult.toml`` passes DRC, LVS
(31 devices and 6 ports) and extraction for the cell.
