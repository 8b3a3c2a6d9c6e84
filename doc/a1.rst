A1, its compensation and the gate-line buffer
=============================================

A1 holds vc on v(IP) by driving the common gate line g of the follower row. It closes two loops
(architecture, The block and Design equations). With IP voltage-driven, the follower loop NFL2
runs from A1's - input (vc) through g and M1 back to vc. With IP on a current source and
Cext = 10 pF, the input loop NFL1 also runs through the terminal, because the current of the
m + 1 capacitors comes back into IP through M3. ``dowse amplifiers designs/capmult_m9.toml``
sizes the cell from the gm/ID tables and prints its predicted loops at every corner. ``make``
writes its netlist (``views/capmult_a1.spice``, generated) and layout.

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - inp
     - + input, the terminal IP
   * - inn
     - - input, vc
   * - g
     - buffer output, the gate line of M1, MR and M2
   * - ibias
     - 0.5 uA sunk into a diode, from which every current and bias of the cell is mirrored
   * - VDD, VSS
     - supply

Circuit
-------

The input stage is one PMOS pair (MPA, MPB, each in two halves of 2.98/0.5 um) in an n-well of
its own, nw. The rppd resistor XRW (1.1 MOhm) from the tail node tp to nw carries 0.25 uA, which
MW sinks, so the well sits 275 mV below the tail. The forward-biased well lowers the pair's
threshold enough for the input to reach the top of the swing, so the cell needs no second pair
and no constant-gm switch. The pair's gm changes by less than 10% over the swing at slow_cold
and fast_hot_low (``test_pair_gm_flat_over_the_swing``). The pair carries 1.8 uA at tt. The tail
MPT gives 1.3 uA of it and the well's 0.25 uA from vbp, and MPTQ, five 1/4 um fingers on the
PTAT core's vp, gives 0.5 uA that grows with temperature.

The pair folds into NMOS sinks (MN3, MN4, L = 8 um) with NMOS cascodes (MN5, MN6, on vcn) and a
low-voltage cascoded PMOS mirror (MP3 to MP6, cascodes on vcp) that gives the single-ended
output a. Each sink is 1.15 uA from ibias and 0.25 uA from the PTAT line vsp (MQSA, MQSB), so
the sinks take the tail's PTAT share with it and each branch above them carries 0.5 uA at tt.

Every fixed current comes from the diode MB1 on ibias. MB2 and MB3 make vbp with 0.25 uA, and
vbp drives the tail, the vcn branch (MB4 into MB5 on the stack MB12), the Rc bias (MB10) and the
buffer's source (MBPS). The vcp branch (MB6 into the long diode MB7) and the NMOS sinks mirror
ibias directly. Each cascode bias branch carries 0.1 uA.

The PTAT core is a pair of NMOS in weak inversion at 1 to 8 (MQN1, a 2/8 um diode, and eight
more like it, MQN2, over the 760 kOhm rppd XRQ), under a PMOS mirror (MQP1, MQP2, 1/4 um). XRQ
carries n·VT·ln 8, so the core's 0.1 uA at tt follows the absolute temperature over XRQ's value
(``dowse.cells.a1.ptat_factor``). A start-up pulls vp down while vn is low: MQS3, a 0.15/16 um
PMOS on vbp, lifts ns, and ns turns on MQS1 from vp to ground until vn turns on MQS2 and pulls
ns down. One unit of the core's PMOS (MQDP) feeds the sinks' line, the diode MQD on vsp.

The compensation is Cc in series with Rc from a to ground. Cc is a 1.225 pF cmim (28.58 um
square) from a to rc. Rc is one device (MRC_1) of two 0.5/2 um fingers, in triode with its gate
on vrc. The diode MB11 (0.5/2 um) sets vrc, and at tt it runs at the current density of a 2/2 um
follower unit at 0.4 uA. MB10 feeds it 1.4 times that current from vbp, and MQR, on the core's
vn, takes 0.4 times of it off again, as a PTAT current. The diode's current therefore falls at
125 C and rises at -40 C, so Rc's conductance follows the follower's gm1 and the zero
1/(Rc·Cc) keeps its place against the follower pole gm1/C over the corners (DR-35).

The buffer shifts a down and drives g. An NMOS follower (MBN, 1.14/0.5 um at 0.75 uA, sink MBNS)
takes a to y, and a PMOS follower (MBP, 14.92/0.5 um in four fingers, 1.7 uA from MBPS) takes y
to g. MBN sits in an isolated p-well with its bulk on y, so it has no body effect and y, and with
it g, reaches higher at the top of the swing (DR-37). MBP's n-well sits on y, its own gate, which
forward-biases its source junction by its VSG and lowers its threshold. That keeps its VSG low
enough at ff and 125 C for g to reach the bottom of the swing. Only MBN's gate loads the
compensation node.

The buffer's current is set by the pole it must keep clear of T1's crossover. With the extracted
wiring the model puts the output follower's pole at 28.7 to 46.0 MHz and the level shift's at
37.4 to 57.6 MHz, against T1 crossing at 3.0 to 5.3 MHz (doc/a1/model.txt). Twice the buffer
current gained 1.8 degrees of T1 in a working run (see Attempts at T1), which the supply share
does not pay for. 1.7 uA instead of 2 uA cost 0.5 degrees of T1 in another, and keeps the cell
inside its share at fast_hot, where the PTAT parts grow (see Repair at the corners).

Sizes
-----

Every device is sized at tt and 27 C from its current and gm/ID.

.. list-table::
   :header-rows: 1

   * - devices
     - gm/ID
     - L, um
   * - input pair
     - 24
     - 0.5
   * - NMOS mirrors and sinks
     - 12
     - 8
   * - PMOS mirrors and sources
     - 16
     - 2
   * - NMOS cascodes
     - 20
     - 1
   * - PMOS cascodes
     - 20
     - 0.5
   * - PMOS mirror loads
     - 18
     - 1
   * - vcn stack
     - 20
     - 4
   * - level shift
     - 23
     - 0.5
   * - buffer output
     - 25
     - 0.5
   * - vcp diode
     - 8
     - 16

The plan's choices are the ratio of the zero to the follower pole, 4.5, and T2's crossover at
tt, 0.6 MHz. Cc comes first from the crossover, gm(A1)/(2π·ratio·fc), and Rc from the ratio,
C/(ratio·gm1·Cc). Rc takes the fewest fingers and devices within 10% of that value, for the
least gate along it, and Cc is then set again so that the ratio holds with the Rc so drawn. The
DC level of IP is 0.3462 VDD, with 23.9 mV of margin (doc/a1/model.txt).

By design the cell draws 6.89 uA at tt, against its 8 uA share of the supply row
(architecture, Current budget). ``test_supply_by_design_within_budget`` and
``test_supply_counts_the_ptat_core`` hold the sum. The PTAT parts grow by about half at 125 C, and
the fixed ones with the supply at 1.32 V, so the bench's figure at fast_hot is the one to
watch.

.. list-table::
   :header-rows: 1

   * - part
     - current, uA
   * - reference into ibias
     - 0.5
   * - vbp branch
     - 0.25
   * - tail, of it 0.5 PTAT
     - 1.8
   * - well resistor
     - 0.25
   * - fold branches, 2 x 0.5
     - 1
   * - cascode biases, 2 x 0.1
     - 0.2
   * - Rc diode's feed
     - 0.14
   * - PTAT core, two branches, and the sinks' PTAT line
     - 0.3
   * - level shift
     - 0.75
   * - buffer
     - 1.7

The model
---------

``dowse amplifiers`` takes each corner with its own ratio and its own cap corner. T2 carries
the Rc·Cc zero, the poles of the buffer, the level shift and the fold, and the pole of Rc with
the capacitance on a and rc, 1/(Rc·(Ca + Crc)). T1 is T2 times
1 + C/(Cp + Cext)·row, where the row term is the M2 row's share with A2 and the series RC on s2
(architecture, Design equations, NFL1). With Y the admittance on s2 (the RC, MO's drain and the
node's capacitance) the row term is m - g_row·(m - Y/(sC))/((g_row + Y)·(1 + TA2)). With nothing
on s2 it reduces to the plan's m·TA2/(1 + TA2) (``test_row_share_is_the_plans_with_nothing_on_s2``,
and ``test_row_share_by_hand_with_the_rc`` against a hand calculation).

The plan's term leaves out the current that the RC takes from s2 above A2's bandwidth. With it
the model gives T1 49.0 to 53.8 degrees with the RC of the A2 page, and with the plan's term
only 0.2 to 12.3 degrees (doc/a1/model.txt). This is finding A1-1 of the design review.

The ratio in the model runs from 4.21 (slow_cold) to 5.04 (fast_hot_low) against 4.50 at tt,
12% at most from tt. As a second simulation, the deck of ``test_rc_and_ratio_against_ngspice``
runs an operating point of Rc at its diode's gate voltage and of one M1 unit at each corner. It
gave the following, and the test holds Rc within 10% of the model and the ratio within a fifth
of tt. The first A1, with Rc on a diode at a fixed current, spanned 0.99 to 1.66
(``test_ratio_tracks_within_a_fifth_where_a_fixed_rc_does_not``).

.. list-table::
   :header-rows: 1

   * - corner
     - Rc, ngspice, kOhm
     - Rc, model, kOhm
     - gm1, uS
     - ratio, ngspice
   * - tt
     - 166.1
     - 156.5
     - 9.31
     - 4.22
   * - slow_cold
     - 146.8
     - 134.3
     - 11.74
     - 3.79
   * - fast_hot
     - 192.1
     - 185.8
     - 6.99
     - 4.86
   * - slow_hot
     - 210.6
     - 202.3
     - 6.88
     - 4.50
   * - fast_hot_low
     - 192.1
     - 185.8
     - 6.99
     - 4.86

``dowse amplifiers`` searches ratios of 3 to 5 and crossovers of 0.5 to 1.0 MHz with the
extracted wiring, and prints for each the worst corner's error of H at 100 kHz at the DC level,
both least margins and the greatest peak of \|H| (doc/a1/model.txt). With the RC of the A2 page
three choices hold the error within 5.5 degrees and both margins at 45 degrees at every corner
in the model: the chosen ratio of 4.5 at 0.6 MHz, which gives 4.89 degrees, T2 49.6 and T1 49.0
degrees in the worst corners with \|H| peaking at 1.36, and a ratio of 5.0 at 0.5 or 0.6 MHz,
which peaks at 1.42 to 1.43 and leaves T2 at 46.1 to 47.2 degrees. A lower crossover buys T1 and
costs phase at 100 kHz: at 3.0 and 0.5 MHz T1 is 55.4 degrees with an error of 9.25. The model
puts T2 at the fast corners at 125 C about 5 degrees above the bench, so the choice was not
moved toward a ratio of 5.0.

Benches
-------

``make a1-bench`` runs two benches of ``signoff/capmult.toml`` with ``signoff sim`` at the five
corners, first on the schematic and then after extraction, and holds each result against the
prediction (``doc/a1/``, generated). A1 drives the follower row and the base capacitors, and A2
is the cell capmult_a2 with the series RC capmult_rc on s2
(``test_loop_fixture_carries_the_a2_cell``). In the extracted view every cell of the loop is
extracted (DR-33). signoff hands the a1loop command bench A1's extracted netlist alone, so
``make a1-bench`` first runs ``signoff extract`` on the followers, the caps, A2 and the RC, and
``dowse.simulation.loopbench`` takes each cell named by ``--cell`` from the same view as A1:
``build/netlist`` on the schematic, ``build/extracted`` after extraction. It refuses a mix of
views, and prints a ``# view`` line for each cell and the figures cells_extracted and
cells_schematic, which the printouts carry (``tests/test_loopbench.py``, where a run whose
extracted view would include a schematic netlist fails). The parts of the core that are
not drawn yet are ideal in the benches: x is held at VDD - 0.2 V, the sinks at vc and vr are
0.4 uA sources, and 0.5 uA comes into ibias.

- ``a1`` (``benches/a1_cell.sp``) prints the supply current of the cell, the open-loop gain
  v(g)/v(vc) at 100 Hz, the unity-gain frequency of T2, the range of g with A1 open, and the
  range of v(IP) over which vc follows within 5 mV.
- ``a1loop`` cuts g between the buffer and the follower gates and measures the loop gain there
  with Middlebrook's voltage and current injection, reading every crossing of unity. It runs
  NFL2 with IP voltage-driven and NFL1 with IP on 10 pF and the return current, at the DC level
  of IP and 0.2 V either side. It also prints the error of H at 100 kHz and the peak of \|H|.
  For NFL1 a servo that crosses near 0.5 Hz holds IP's DC level, and the bench prints its
  current.

Results
-------

The figures come from one run of ``make a1-bench``. Its printouts and comparisons are
``doc/a1/schematic.txt``, ``doc/a1/extracted.txt``, ``doc/a1/model.txt`` and
``doc/a1/compare_*.txt``. After extraction every cell of the loop is extracted (the printouts'
``# view`` lines and cells_extracted=5). Margins are the least over the three levels of IP, and
every loop crossed unity once.

.. list-table::
   :header-rows: 1

   * - corner
     - supply, uA
     - fu, MHz
     - T2, sch / ext, deg
     - T1, sch / ext, deg
     - error of H at DC level, ext, deg
     - v(IP) followed within 5 mV, V
   * - tt
     - 7.49
     - 0.61
     - 52.7 / 51.6
     - 61.0 / 53.8
     - 3.26
     - 0.072 to 0.799
   * - slow_cold
     - 7.45
     - 0.69
     - 60.2 / 58.8
     - 58.8 / 49.4
     - 3.30
     - 0.047 to 0.582
   * - fast_hot
     - 7.38
     - 0.42
     - 45.1 / 44.1
     - 53.6 / 49.3
     - 5.31
     - 0.207 to 1.021
   * - slow_hot
     - 7.28
     - 0.40
     - 54.3 / 53.2
     - 64.2 / 57.8
     - 5.88
     - 0.117 to 0.678
   * - fast_hot_low
     - 7.22
     - 0.40
     - 45.4 / 44.5
     - 53.0 / 49.1
     - 5.91
     - 0.187 to 0.793

The swing is the DC level and 0.2 V either side, from 0.215 V to 0.615 V at tt, 0.174 V to
0.574 V at 1.08 V and 0.257 V to 0.657 V at fast_hot. fu is the schematic's at the DC level.
T1 crosses at 3.4 to 3.5 MHz at tt after extraction, against 11 MHz for the first A1, and at
1.4 to 4.5 MHz over all corners. The open-loop gain at 100 Hz is 41.2 dB (fast_hot_low) to
59.0 dB (tt). \|H| peaks at 1.45 at most after extraction, and the servo carries 3.7 nA at most.
The range of g with A1 open covers what the followers need at every corner.

What holds: T1 at 49.1 degrees or more after extraction with every cell extracted, against the
45 degrees of t1_margin and the 48 degrees aimed at (DR-34), the supply within 8 uA at every
corner, T2 at 51.6 degrees or more except at the fast corners at 125 C, the error of H at the DC
level at tt, slow_cold and fast_hot, and the input range everywhere but at fast_hot_low. T1 stays
on the pending list with its figures until the whole block is built, because M3, the sinks and
the mirror will add their poles.

What does not, each a row of the pending list:

- T2 at fast_hot and fast_hot_low, 44.1 and 44.5 degrees after extraction (t2_margin). There
  fu falls to 0.40 to 0.42 MHz and T2 crosses below the Rc·Cc zero.
- The error of H at 100 kHz at the DC level, 5.88 degrees at slow_hot and 5.91 at fast_hot_low
  against the plan's 5.5 (a1_phase_budget). A1's tail and the follower current are fixed, so
  every frequency of T2 falls with temperature. A tail that tracks gm1 belongs to the bias
  section.
- The error of H at the ends of the swing, 9.98 degrees at the bottom at fast_hot_low, 8.07 at
  slow_hot and 6.56 at the top at slow_cold (a1_h_error_ends).
- The bottom of the input range at fast_hot_low, 0.187 V against 0.174 V (a1_input_range). The
  first A1 reached 0.207 V there. At the bottom of the swing g sits near 0.29 V, and y one VSG of
  MBP below it, so MBNS runs near triode, and MN6 with it on the side of a. The open-loop gain
  at ff and 125 C is 41 dB, and the error reaches 5.8 mV at 0.174 V.
- The supply, 7.22 to 7.49 uA against 7.05 uA by design, 6% over at tt, because the narrow NMOS
  mirror outputs carry 9% to 21% more than their share (a1_supply in the predict rows). It is
  within the 8 uA budget everywhere.
- The model's fu, gain, T2 and error of H at the fast corners at 125 C, and its T1 from the
  tables alone at the fast corners at 125 C, 63.2 degrees against 53.6 and 53.0 on the schematic
  (the a1 rows among the predict rows). In one study run of the fast_hot loop deck the bench's T2 was about 0.7 times
  the model's between 100 kHz and 1 MHz.

What sets T1 after extraction
-----------------------------

Extraction puts 18.8 fF on a, 17.2 fF on rc, 13.0 fF on the fold nodes, 20.2 fF on y and
7.0 fF on g, read from the extracted cell by ``dowse.simulation.extracted``. Wiring between a
and rc lies across Cc, so it is left out of both. The model with these loads puts T1 at 49.0 to
53.8 degrees against 49.1 to 57.8 in the bench with every cell extracted, within 5 degrees, and
from the tables alone at 61.7 to 65.0. Removing one node's wiring at a time in the model shows
where the loss sits (doc/a1/model.txt, ``test_extracted_wiring_lowers_t1_and_a_and_rc_cost_most``).

.. list-table::
   :header-rows: 1

   * - T1 in the model, deg
     - tt
     - slow_cold
     - fast_hot
     - slow_hot
     - fast_hot_low
   * - as drawn
     - 51.8
     - 49.0
     - 52.6
     - 53.8
     - 52.6
   * - A2 ideal
     - 55.1
     - 53.8
     - 54.4
     - 54.7
     - 54.4
   * - without the wiring of a
     - 55.9
     - 53.4
     - 56.2
     - 57.7
     - 56.2
   * - without the wiring of rc
     - 55.7
     - 53.2
     - 55.9
     - 57.4
     - 56.0
   * - without the wiring of the fold
     - 53.7
     - 51.0
     - 54.4
     - 55.6
     - 54.5
   * - without the wiring of y
     - 53.3
     - 50.6
     - 54.0
     - 55.2
     - 54.1
   * - without the wiring of g
     - 52.0
     - 49.2
     - 52.8
     - 54.0
     - 52.8

The path through A2 now costs 1 to 5 degrees, against 13 to 16 degrees with the earlier 10 pF of
cmim and 9 kOhm on s2 (``test_a2_in_t1_costs_margin``, ``test_paths_name_the_a2_path``). Above
A2's bandwidth the row no longer carries m·ic through A2, but the RC's 3,200 um2 of PMOS gate
behind 3.5 kOhm carries it. Of the wiring, a and rc cost about 4 degrees each through the pole
1/(Rc·(Ca + Crc)), the fold about 2 and y about 1.5. Rc is 157 kOhm at tt. The first A1 had Rc
near 400 kOhm, and the wiring took 26 to 30 degrees from its model's T1.

The review's runs that led to the change (DR-33, DR-34) had T1 at 32.6 to 41.2 degrees with
every cell extracted and the earlier RC, against 35.3 to 44.2 degrees in the printouts of the
earlier loop bench, which took the followers, the caps, A2 and the RC from their schematics.
The working runs that set the RC's resistor and device count are on the A2 page.

Attempts at T1
--------------

Each attempt ran both benches at the five corners.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - result
   * - 1
     - ratio 4, crossover 0.6 MHz, Cc 1.72 pF, MBP in a well on VDD
     - T1 48 to 58 degrees on the schematic, but the error of H 9 to 14 degrees at slow_hot and
       the input range's bottom 0.216 V at fast_hot_low
   * - 2
     - ratio 4, crossover 0.9 MHz, Cc 1.03 pF, MBP's well on its gate (y)
     - T1 37.2 (slow_cold) to 52 degrees and T2 48.6 to 78 degrees on the schematic, error of H
       7.7 degrees at most
   * - 3
     - ratio 4.5, crossover 0.6 MHz, level shift 1.2 uA, buffer 1.5 uA, fold 1.7 uA
     - T1 34.8 to 48.6 and T2 44.7 to 72 degrees after extraction, supply up to 8.24 uA, over
       its budget
   * - 4
     - A1 of this page, with the earlier A2 and 10 pF of cmim and 9 kOhm on s2
     - T1 35.3 to 44.2 and T2 44.1 to 58.8 degrees with A1 alone extracted, 7.49 uA at most;
       32.6 to 41.2 degrees of T1 in the review's runs with every cell extracted
   * - 5
     - A1 unchanged; the RC and A2 of the A2 page (3.5 kOhm into 3,200 um2 of PMOS gate)
     - T1 49.1 to 57.8 and T2 44.1 to 58.8 degrees with every cell extracted, 7.49 uA at most

The printouts of attempts 1 to 3 were not kept. Further working runs, whose printouts were not
kept either, tried single changes. A 5 kOhm RC on s2 instead of 9 kOhm raised T1 at slow_cold
from 38 to 46.5 degrees, but A2's own margin fell to 40.6 degrees at fast_hot. Twice the buffer
current gained 1.8 degrees, an ideal A2 18 degrees, and NMOS cascodes of L = 2 um gave more gain
but cost 2 degrees of T1. A tail that tracks temperature, constant-gm or PTAT, is left to the
bias section. In the model of attempt 4 no single node's wiring brought T1 at slow_cold to 45
degrees, while the path through A2 held 13 to 16 degrees, so attempt 5 went to the RC on s2,
weighed against A2's own margin (the A2 page).

Layout
------

The cell is 4,409.2 um2 (``signoff run``, figure capmult_a1.area_um2), of which the cmim takes
1,021 um2. The devices sit in rows by type and well. The input pair starts a row, ordered ABBA with a shorted dummy at each end, so the two sides' centroids coincide. Every NMOS
row has a substrate tie at both ends, and every n-well an ntap1 on its own net (VDD, nw for the
pair and y for MBP). The wiring is Metal1 inside the rows, Metal2 tracks along the rows and
Metal3 between them, and the cmim's plates reach Metal3 through via stacks. ``signoff run
signoff/capmult.toml`` passes DRC, LVS (32 devices and 6 ports) and extraction for the cell, and
the extracted cell holds 357.4 fF of wiring capacitance.
