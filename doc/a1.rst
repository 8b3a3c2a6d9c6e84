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
     - 0.5 uA sunk into a diode, from which every fixed current and bias of the cell is mirrored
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

The plan's term leaves out the current that the RC takes from s2 above A2's bandwidth. With the
RC of the A2 page and the tables alone the model gives T1 60.3 to 63.4 degrees, and with the
extracted wiring 42.3 to 46.8, while the plan's term gives -4.6 to 9.5 degrees (doc/a1/model.txt).
This is finding A1-1 of the design review.

The model takes the PTAT parts at each corner as the core's current at tt times
``ptat_factor``, the absolute temperature over the rppd at the corner's case and temperature
(1.45 at fast_hot, 0.71 at slow_cold), and Rc's diode current as the fixed feed less the PTAT
part (``test_ptat_factor_by_hand``, ``test_rc_diode_current_falls_with_temperature``). The bench
shows 1.64 and 0.67 for the core (bench a1start), because n moves with the corner too. The
ratio in the model runs from 4.31 (fast_hot) to 4.64 (slow_cold) against 4.50 at tt, 4% at most
from tt, against 12% before Rc's diode followed gm1.

As a second simulation, the deck of ``test_ratio_against_ngspice`` runs an operating point of Rc
with its diode at the corner's current and of one M1 unit at each corner. It gave the following.
The test holds the ratio of the simulated parts within a tenth of tt, and
``test_rc_against_ngspice_away_from_slow_cold`` holds Rc within 10% of the model. At slow_cold
the model's Rc is 10.4% low, a listed miss (``test_rc_against_ngspice``, a strict xfail). The
first A1, with Rc on a diode at a fixed current, spanned 0.99 to 1.66
(``test_ratio_tracks_within_a_fifth_where_a_fixed_rc_does_not``).

.. list-table::
   :header-rows: 1

   * - corner
     - Rc, ngspice, kOhm
     - Rc, model, kOhm
     - ratio, ngspice
   * - tt
     - 207.6
     - 195.7
     - 4.22
   * - slow_cold
     - 168.2
     - 152.4
     - 4.13
   * - fast_hot
     - 277.6
     - 270.9
     - 4.21
   * - slow_hot
     - 279.9
     - 269.7
     - 4.24
   * - fast_hot_low
     - 277.6
     - 270.9
     - 4.21

``dowse amplifiers`` searches ratios of 3 to 5 and crossovers of 0.5 to 1.0 MHz with the
extracted wiring, and prints for each the worst corner's error of H at 100 kHz at the DC level,
both least margins and the greatest peak of \|H| (doc/a1/model.txt). With the wiring of the
repaired cell only crossovers of 0.5 MHz hold T1 at 45 degrees in the model, because the model
puts T1 7 to 10 degrees under the bench. The bench holds the chosen ratio of 4.5 at 0.6 MHz,
with T1 at 50.9 degrees or more and the error of H at 4.34 degrees at most, so the choice was
kept. A lower crossover buys T1 and costs phase at 100 kHz.

Benches
-------

``make a1-bench`` runs four benches of ``signoff/capmult.toml`` with ``signoff sim`` at the five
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
  range of v(IP) over which the follow error vc - v(IP) stays within 0.5 mV of its tangent at the
  DC level.
- ``a1loop`` cuts g between the buffer and the follower gates and measures the loop gain there
  with Middlebrook's voltage and current injection, reading every crossing of unity. It runs
  NFL2 with IP voltage-driven and NFL1 with IP on 10 pF and the return current, at the DC level
  of IP and 0.2 V either side. It also prints the error of H at 100 kHz and the peak of \|H|.
  For NFL1 a servo that crosses near 0.5 Hz holds IP's DC level, and the bench prints its
  current.
- ``a1thd`` and ``a1start`` (``benches/a1_thd.sp``, ``benches/a1_start.sp``) give the THD of the
  row current and the start-up, as the section Repair at the corners describes.

Results
-------

The figures come from one run of ``make a1-bench`` on the repaired cell. Its printouts and
comparisons are ``doc/a1/schematic.txt``, ``doc/a1/extracted.txt``, ``doc/a1/model.txt`` and
``doc/a1/compare_*.txt``. After extraction every cell of the loop is extracted (the printouts'
``# view`` lines and cells_extracted=5). Margins are the least over the three levels of IP, and
every loop crossed unity once. The supply, fu, THD and range columns are after extraction.

.. list-table::
   :header-rows: 1

   * - corner
     - supply, uA
     - fu, MHz
     - T2, sch / ext, deg
     - T1, sch / ext, deg
     - error of H at DC level, ext, deg
     - THD of the row current, %
     - v(IP) followed within 0.5 mV of the tangent, V
   * - tt
     - 7.17
     - 0.69
     - 53.6 / 51.9
     - 63.0 / 53.5
     - 2.62
     - 0.017
     - 0.117 to 0.792
   * - slow_cold
     - 6.81
     - 0.73
     - 57.2 / 55.6
     - 60.4 / 50.9
     - 2.75
     - 0.284
     - 0.068 to 0.560
   * - fast_hot
     - 7.62
     - 0.53
     - 50.9 / 49.2
     - 60.4 / 52.6
     - 3.69
     - 0.088
     - 0.225 to 0.858
   * - slow_hot
     - 7.17
     - 0.48
     - 55.9 / 54.5
     - 66.9 / 56.3
     - 4.34
     - 0.147
     - 0.164 to 0.655
   * - fast_hot_low
     - 7.43
     - 0.51
     - 50.8 / 49.3
     - 60.5 / 53.2
     - 4.07
     - 0.607
     - 0.204 to 0.798

The swing is the DC level and 0.2 V either side, from 0.215 V to 0.615 V at tt, 0.174 V to
0.574 V at 1.08 V and 0.257 V to 0.657 V at fast_hot. T1 crosses at 3.9 to 4.0 MHz at tt after
extraction, and at 1.9 to 4.6 MHz over all corners. The open-loop gain at 100 Hz is 43.5 dB
(fast_hot_low) to 60.0 dB (tt). \|H| peaks at 1.37 at most after extraction, and the servo
carries 3.7 nA at most. The range of g with A1 open reaches 1.024 V at slow_cold, where M1
needs about 0.97 V at the top of the swing, against 0.981 V before the repair. After the supply
ramp every node of A1 comes back to its operating point within 0.0001 mV at every corner, in both
views, with no node at a rail (bench a1start). In the extracted view Magic numbers the devices,
so the bench cannot find the core's diode by name there and prints its current on the schematic
only: 66.8 nA at slow_cold, 99.5 nA at tt and 164 nA at fast_hot.

What holds: T1 at 50.9 degrees or more and T2 at 49.2 or more after extraction with every cell
extracted, the error of H at the DC level at 4.34 degrees at most against the plan's 5.5, the
row current's THD at 0.61% at most against the 0.7% that the cell is held to, the supply within
8 uA at every corner, 7.62 uA at most, and the start-up at every corner. T1 and T2 stay on the
pending list with their figures until the whole block is built, because M3, the sinks and the
mirror will add their poles.

What does not, each a row of the pending list:

- The error of H at the ends of the swing, 7.23 degrees at the bottom at fast_hot_low and 5.97
  at slow_hot (a1_h_error_ends).
- The input range by the 0.5 mV rule: the top at slow_cold reaches 0.560 V against 0.574 V, and
  the bottom at fast_hot_low 0.204 V against 0.174 V (a1_input_range). The THD over the same
  swing holds at both corners.
- The model's gain, fu, T2 and T1 with the extracted wiring, the supply at the hot fast corners
  against the design's tt figure, and Rc at slow_cold against a second simulation (the a1 rows
  among the predict rows).

Repair at the corners
---------------------

The A1 that landed first had a fixed tail and fixed follower currents. It missed at both ends of
the temperature range (DR-35, DR-37, DR-38). At 125 C gm1 and A1's fu fall while Rc, on a diode
at a fixed current, lets the zero's ratio to the follower pole rise from 4.2 to 5.0, so T2 fell
to 44.1 degrees and the error of H at 100 kHz rose to 5.91 degrees. At slow_cold the top of g,
set by A1's output node a less MBN's VGS, left the follow error at 4.2 mV at the top of the
swing, and the row current's THD was 1.13%.

Three changes answer them, as the review's study with ideal stand-ins suggested, now drawn as
circuits:

- Rc's diode takes 1.4 times its current from vbp less 0.4 times as a PTAT current, so Rc's
  conductance follows gm1 and the zero's ratio stays within a tenth of tt (DR-35).
- 0.5 uA of the pair's 1.8 uA comes from the PTAT core, and the sinks take the same share, so
  A1's fu holds up at 125 C without moving the fold branches (DR-35, DR-38).
- MBN sits in its own isolated p-well with its bulk on y, which lifts the top of g (DR-37).

``dowse amplifiers`` weighs the landed A1, each change alone and the three together at every
corner (doc/a1/model.txt, with the wiring of the repaired cell for every choice). In the model
Rc's tracking holds the ratio within 4% of tt, against 12% without it, and with all three the
error of H at the DC level falls to 3.69 degrees at most from 4.89, and T2 at the fast corners
at 125 C rises from 49.6 to 56.9 degrees, while the top of g at slow_cold rises from 0.904 V to
0.936 V against the 0.894 V that M1 needs. The model's T1 falls from 49.6 to 42.3 degrees at
the worst corner, where the bench's rises from 49.1 to 50.9 (pending row
dowse:predict:a1_t1_margin). The model's top of g
takes one VDSsat of the load mirror and of its cascode below VDD and is a conservative estimate;
the bench's a1_out_high_v is the figure to trust.

Bench a1thd (``benches/a1_thd.sp``) drives IP at 10 kHz and 200 mV peak about the DC level with
the core's stand-ins ideal and reads the THD of the row current, the current of the source that
holds x, over the last two of three periods with nine harmonics
(``dowse.simulation.thdpost``). Because that current is C·dvc/dt, each harmonic of vc counts
times its order, and the post also prints that order-weighted THD from vc alone as a second
estimate (``test_a1thd.py`` holds the two within 5% in one run at slow_cold). The row holds
A1's THD to 0.7% at every corner, 3 dB below the thd row's 1%, to leave room for the rest of the
block. The input range of bench a1 is now where the follow error departs by 0.5 mV from its
tangent at the DC level, so that a gain error, which adds no harmonic, is not counted.

Bench a1start (``benches/a1_start.sp``) ramps VDD from 0 in 10 us with every stand-in scaled
by it, runs to 60 us, and holds every node of A1 against its operating point at full VDD
(``dowse.simulation.startpost``). The deliberate test bug in ``tests/cases/a1start`` takes out
MQS1, and at slow_cold the core then stays off (``test_a1start.py``). At the other corners the
ramp alone starts the core, so the case runs at slow_cold. MQS1 is 0.15/8 um because at 2 um
its leakage with its gate at ground added 12% to the core's current at fast_hot.

Working runs of the loop bench, the cell bench and a THD deck on the extracted A1 of the landed
version with the other cells extracted, edited by a study script (printouts not kept), set the
choices:

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - result
   * - 1
     - the three changes with 35% of the tail PTAT, the sinks on a line of their own fed from vbp
       and from the core, the line's feed miscounted
     - the sinks carried 1.66 uA against 1.4 uA, supply 8.06 uA at tt
   * - 2
     - as 1 with the line's feed counted right
     - T2 53.3, T1 49.3 degrees or more, error of H 5.10 degrees, THD 0.63%, 7.99 uA at fast_hot
   * - 3
     - as 1 with the feed counted right and the cascode biases at 0.07 uA
     - T1 46.2 degrees at slow_cold and the error of H 5.89 degrees at fast_hot_low
   * - 4
     - as 2 with the sinks' line at half its current in two stacked diodes
     - 8.04 uA at fast_hot and 6.54 uA at slow_cold, the sinks moving with the line's feeds
   * - 5
     - the sinks' fixed part from ibias and a PTAT line of their own, 35% of the tail PTAT
     - T2 52.8, T1 45.9 degrees at fast_hot, error of H 5.14 degrees, 7.71 uA at fast_hot
   * - 6
     - as 5 with 30% of the tail PTAT
     - T1 47.3 degrees or more, error of H 5.20, THD 0.61% at most, 7.70 uA at fast_hot
   * - 7
     - as drawn, with the buffer at 2 uA (the schematic with the extracted wiring of the landed
       cell added on a, rc, the fold, y and g)
     - T1 50.8 degrees or more, error of H 4.32, 8.01 uA at fast_hot, over the share
   * - 8
     - as drawn, in the same setup
     - T1 50.2 degrees or more, T2 50.1, error of H 4.32, THD 0.61%, 7.70 uA at fast_hot

The PTAT core's current runs from 0.67 times its value at tt at slow_cold to 1.6 times at
fast_hot, more than T/300 K at the fast corners, because the rppd's bcs case lowers XRQ there.

What sets T1 after extraction
-----------------------------

Extraction of the repaired cell puts 22.4 fF on a, 14.9 fF on rc, 21.1 fF on the worse fold node,
13.6 fF on y and 7.7 fF on g, read from the extracted cell by ``dowse.simulation.extracted``.
Wiring between a and rc lies across Cc, so it is left out of both. The model with these loads
puts T1 at 42.3 to 46.8 degrees, against 50.9 to 56.3 in the bench with every cell extracted,
more than 5 degrees low at four corners (pending row dowse:predict:a1_t1_margin), and from the
tables alone at 60.3 to 63.4 degrees, against 60.4 to 66.9 on the schematic. Before the repair
the model with the wiring held T1 within 5 degrees of the bench, so the miss came with the new
parts. Where it comes from was not worked out. One candidate: the model counts every coupling
capacitor on a node as a load to ground, and the new layout couples 10 fF from fb to vrc, 3.0 fF
from a to ibias and 2.2 fF from y to vp, all to bias nodes that are not held at these
frequencies. Removing one node's wiring at a time in the model
shows where it puts the loss (doc/a1/model.txt,
``test_extracted_wiring_lowers_t1_and_a_and_rc_cost_most``).

.. list-table::
   :header-rows: 1

   * - T1 in the model, deg
     - tt
     - slow_cold
     - fast_hot
     - slow_hot
     - fast_hot_low
   * - as drawn
     - 46.8
     - 46.5
     - 42.3
     - 46.4
     - 42.4
   * - A2 ideal
     - 47.6
     - 50.7
     - 39.8
     - 43.9
     - 39.7
   * - without the wiring of a
     - 52.8
     - 51.8
     - 49.4
     - 52.9
     - 49.4
   * - without the wiring of rc
     - 50.6
     - 49.8
     - 46.9
     - 50.6
     - 47.0
   * - without the wiring of the fold
     - 50.5
     - 49.8
     - 46.6
     - 50.3
     - 46.7
   * - without the wiring of y
     - 48.2
     - 47.7
     - 43.9
     - 47.9
     - 44.0
   * - without the wiring of g
     - 47.1
     - 46.8
     - 42.7
     - 46.8
     - 42.8

With the RC of the A2 page the path through A2 costs 4.2 degrees at most in the model, and at the
hot corners A2's loop adds 2.5 degrees to T1 where an ideal A2 would not (``test_a2_in_t1_costs_margin``,
``test_paths_name_the_a2_path``). Of the wiring, a costs about 6 degrees and rc and the fold
about 4 each through the pole 1/(Rc·(Ca + Crc)), and y about 1.5. Rc is 196 kOhm at tt. The
first A1 had Rc near 400 kOhm, and the wiring took 26 to 30 degrees from its model's T1.

The review's runs that led to the change of the RC on s2 (DR-33, DR-34) had T1 at 32.6 to 41.2
degrees with every cell extracted and the earlier RC, against 35.3 to 44.2 degrees in the
printouts of the earlier loop bench, which took the followers, the caps, A2 and the RC from their
schematics. The working runs that set the RC's resistor and device count are on the A2 page.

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

The cell is 6,300 um2 (``signoff run``, figure capmult_a1.area_um2), against 4,409 um2 before the
repair at the corners. The devices sit in rows by type and well. The input pair starts a row,
ordered ABBA with a shorted dummy at each end, so the two sides' centroids coincide. Every NMOS
row has a substrate tie at both ends, and every n-well a tie on its own net (VDD, nw for the
pair and y for MBP). MBN goes last in the lowest NMOS row inside the kit's isolated p-well, with a
tie on y at both ends; its n-type ring is tied to VDD by contacts on the ring itself, because the
kit's contact ring would cut the wires that leave the well. Cc lies under the rows, and the two
rppd resistors, XRW and XRQ, stand stacked beside them. PMOS rows whose facing wells are on one
net sit 2.2 um apart, which the same-net spacing allows. The wiring is Metal1 inside the rows,
Metal2 tracks along the rows and Metal3 between them, and the cmim's plates reach Metal3
through via stacks. ``signoff run signoff/capmult.toml`` passes DRC, LVS (52 devices and 6
ports) and extraction for the cell, and the extracted cell holds 599 fF of wiring capacitance,
239 fF of it on the two resistors' bodies.

signoff's extraction gives no device for the isolated well, as for the followers' well. The
kit's isolbox model at its size puts about 13 fF from y to VDD, which the extracted cell leaves
out, against 13.6 fF of wiring on y (pending row dowse:sizing:isolbox_junction).
