A1, its compensation and the gate-line buffer
=============================================

A1 holds vc on v(IP) by driving the common gate line g of the follower row. It closes two loops
(architecture, The block and Design equations). With IP voltage-driven, the follower loop NFL2
runs from A1's - input (vc) through g and M1 back to vc. With IP on a current source and
Cext = 10 pF, the input loop NFL1 also runs through the terminal, because the current of the
m + 1 capacitors comes back into IP through M3, so T1 is about 11 times T2 at Cext = 10 pF.
``dowse amplifiers designs/capmult_m9.toml`` sizes the cell from the gm/ID tables and prints its
predicted loops. ``make`` writes its netlist (``views/capmult_a1.spice``, generated) and layout.

Circuit
-------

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

The input stage has a PMOS pair (MPA, MPB) on a PMOS tail of 2 uA and an NMOS pair (MNA, MNB).
A PMOS switch MSW on the PMOS tail's node, with its gate on a fixed bias vsw, takes the tail
current as the common mode rises and hands it to the NMOS pair's tail through a 1:1 mirror. The
two pairs share one tail current, so in weak inversion their summed gm stays close to constant.
Both pairs fold into a folded cascode with NMOS sinks of 1.5 uA (MN3, MN4), NMOS cascodes (MN5,
MN6) and a low-voltage cascoded PMOS mirror (MP3 to MP6) that gives the single-ended output a.
The cascode and switch biases come from 0.25 uA branches with long diodes.

The compensation is a series Rc·Cc from a to ground. Cc is a 2.5 pF cmim. Rc is a triode NMOS
whose gate sits on a diode carrying 0.5 uA. The diode and Rc are made of one unit device
(0.5/0.5 um): the diode is five units in parallel and Rc is one unit. In weak inversion a
unit's conductance at VDS = 0 is its diode current over UT, so Rc follows 1/gm1 over
temperature, as the zero at 1/(Rc·Cc) must follow the follower pole gm1/C. Because both are
built of the same unit, a narrow-width shift of the threshold cancels. The search in
``dowse.cells.a1`` picks the unit counts that put the zero closest to the follower pole at tt
(within 10%).

The buffer is an NMOS follower (MBN, 1 uA) into a PMOS follower (MBP, 3 uA, in its own n-well
on g). The PMOS follower lets g rise to one VSDsat below VDD. A PMOS follower alone would need
A1's output about 0.35 V below g, which the folded cascode cannot give at the bottom of the
swing, so the NMOS follower shifts A1's output up first. Only the NMOS follower's gate loads the
compensation node.

Sizes
-----

Every device is sized at tt and 27 C from its current and gm/ID: the input pairs at gm/ID 24
and L = 0.5 um, the mirrors at gm/ID 12 and L = 2 um, the cascodes at gm/ID 20 and L = 0.5 um,
and the buffer's output device at gm/ID 25 and L = 0.5 um. Each device is split into fingers of
at most 4 um, and each input pair device into two halves for a common centroid.

The follower unit changed with A1. At 10/4 um its eleven gates put about 1.35 pF on g, which
put the buffer's pole near 2 MHz for 1 uA. The unit is now 2/2 um (design file), which holds
about 17.5 fF a gate. With the tables' Pelgrom coefficient (3.78 mV·um) the threshold of M1
against the mean of the M2 units has a sigma of 1.4 mV, a Ceq error of about 3.2% at gm/ID 23,
which the 40-sample yield row must carry later.

Two choices set the loops:

- Cc against the temperature. fu of T2 is gm(A1)/Cc only while Rc·Cc sits on the follower
  pole. Both gm(A1) and gm1 come from fixed currents, so fu falls by about 2 from slow_cold to
  the hot corners. Cc = 2.5 pF keeps T1 above 45 degrees at slow_cold, where fu is highest,
  and leaves fu near 0.7 MHz at 125 C (a phase error of about 8 degrees at 100 kHz, past the
  5 degrees the plan gives it). ``dowse amplifiers`` prints the largest Cc that would hold the
  5 degrees at every corner by its model, 1.88 pF (set at slow_hot). A constant-gm bias for A1's tail and the follower sinks would
  remove most of the spread. The bias section (a later step) is the place for it, and it is
  not drawn.
- Rc's gate capacitance. A first Rc made of long devices (four 2.25/2 um units) spread about
  150 fF of gate (Cox times area) along its 360 kOhm. In a loop run at tt and slow_cold, an
  ideal resistor in its place gained 11 to 15 degrees of T1 (a working run, not kept). The
  short 0.5/0.5 um unit holds about 2 fF.

Benches
-------

``make a1-bench`` runs two benches of ``signoff/capmult.toml`` with ``signoff sim`` at the five
corners, first on the schematic and then on the extracted cell, and holds each result against
the prediction (``doc/a1/``, generated). A1 drives the follower row and the base capacitors,
which both benches take from their schematics. The parts of the core that are not drawn yet are
ideal in the benches: x is held at VDD - 0.2 V, the sinks at vc and vr are 0.4 uA sources, A2 is
a copy of vc onto s2, and 0.5 uA comes into ibias.

- ``a1`` (``benches/a1_cell.sp``) prints the supply current of the cell, the open-loop gain
  v(g)/v(vc) at 100 Hz, the unity-gain frequency of T2 (the follower loop opened at g by a large
  inductor and capacitor), the range of g with A1 open, and the range of v(IP) over which vc
  follows within 5 mV.
- ``a1loop`` is the loop bench, ``dowse.simulation.loopbench`` as a signoff command bench. It writes its
  decks from the netlist it is given and the fixture ``benches/a1_loop.sp``, cuts g between the
  buffer and the follower gates, and measures the loop gain there with Middlebrook's voltage and
  current injection. It runs NFL2 with IP voltage-driven and NFL1 with IP on 10 pF and the
  return current, at the DC level of IP and 0.2 V either side. For NFL1 it holds IP's DC level
  with a servo that crosses near 0.5 Hz and prints the servo's current.

The comparison uses the plan's 5 degrees on loop margins, and 10% on fu and 3 dB on the
open-loop gain of its own. The input range must
cover the 0.4 V swing about the DC level, and g's range must cover what the followers need.

Results
-------

The figures below come from one run of ``make a1-bench``. Its printouts and comparisons are
``doc/a1/schematic.txt``, ``doc/a1/extracted.txt`` and ``doc/a1/compare_*.txt``. The margins are
the least over the three levels of IP, and fu is at the DC level.

.. list-table::
   :header-rows: 1

   * - corner
     - supply
     - fu, predicted
     - fu, schematic
     - T2, extracted
     - T1, schematic
     - T1, extracted
     - v(IP) followed within 5 mV
   * - tt
     - 12.2 uA
     - 1.20 MHz
     - 1.06 MHz
     - 83.4 deg
     - 58.8 deg
     - 31.6 deg
     - 0.127 to 0.780 V
   * - slow_cold
     - 9.4 uA
     - 1.66 MHz
     - 1.40 MHz
     - 83.1 deg
     - 49.5 deg
     - 21.6 deg
     - 0.118 to 0.615 V
   * - fast_hot
     - 13.3 uA
     - 0.74 MHz
     - 0.71 MHz
     - 81.4 deg
     - 67.6 deg
     - 46.7 deg
     - 0.220 to 0.916 V
   * - slow_hot
     - 10.8 uA
     - 0.74 MHz
     - 0.71 MHz
     - 84.0 deg
     - 61.5 deg
     - 35.0 deg
     - 0.166 to 0.643 V
   * - fast_hot_low
     - 12.6 uA
     - 0.73 MHz
     - 0.68 MHz
     - 81.7 deg
     - 69.5 deg
     - 46.8 deg
     - 0.207 to 0.700 V

The swing is the DC level 0.3462 VDD and 0.2 V either side, so it runs from 0.174 V to 0.574 V
at 1.08 V, from 0.215 V to 0.615 V at tt and from 0.257 V to 0.657 V at fast_hot. The open-loop
gain v(g)/v(vc) at 100 Hz is 50.6 dB to 56.9 dB (44.4 dB to 53.9 dB predicted), and the servo of the input loop carried less
than 0.2 nA at every corner and level. The range of g with A1 open covers what the followers need
at every corner. Its top comes within 0.03 V (slow_cold) to 0.13 V (fast_hot) of VDD, inside the
0.14 V to 0.20 V of VSDsat that the tables give MBPS at its current.

What holds: T2 at 81 degrees or more everywhere, and T1 above 45 degrees on the schematic. The
input range covers the swing except at fast_hot_low.

What does not:

- T1 after extraction, 21.6 to 46.8 degrees. Magic puts 20.6 fF on rc (the cmim's bottom plate
  and its wiring) and 9.9 fF on a. At high frequency Cc is a short, so node a sees Rc in
  parallel with both, which is a pole at 1/(Rc·(Ca + Crc)), near 13 MHz with Rc at 400 kOhm,
  inside T1's crossover (3 to 12 MHz after extraction). The model takes 6.5 fF there from the
  tables' device capacitances. Turning the cmim
  around does not help, because the pole takes the sum of both nodes. Raising Cc lowers Rc but
  raises the plate's capacitance in step, so Rc·Cplate stays near 0.8% of C/gm1 (7 ns).
- The bottom of the swing at fast_hot_low, 33 mV short. There M1's VGS is about 0.1 V while the
  PMOS follower needs about 0.2 V of VSG, so g cannot come down far enough with A1's output
  inside its range.
- fu at 125 C, 0.68 to 0.71 MHz, which leaves about 8 degrees of phase error at 100 kHz against
  the 5 degrees the plan gives it (the phase rows allow 10).
- The supply, 9.4 to 13.3 uA for the cell. With the 12.8 uA core and IBIAS this leaves 3.4 uA of
  the supply row for A2, the boosters and the bias section.
- The loop model. ``dowse amplifiers`` takes fu as the crossover of its T2, with the zero where
  Rc puts it. It holds fu within 10% at the hot corners but predicts it 13% high at tt and 19%
  high at slow_cold, holds T1 within the plan's 5 degrees of the schematic at fast_hot and
  slow_hot only, and predicts the open-loop gain 3 dB to 8 dB low (within the 3 dB it is held
  to at tt only). Each miss is a row of the pending list.

Prediction after extraction
---------------------------

The model is also run a second time with the wiring of the extracted cell. ``signoff extract``
writes the cell as the benches after extraction simulate it, and ``dowse.simulation.extracted``
sums the wiring capacitance on each net, over every capacitor that touches it. Each node of the
model then takes the capacitance of its nets: a (the compensation node), rc (between Rc and Cc,
a new capacitance across Rc in the model), the NMOS fold nodes fa and fb (the greater of the
two), y (the buffer's middle node) and g. Wiring between a and rc lies across Cc, so it is left
out of both. We count coupling to any other net as a load to ground. The cell as drawn gives
14.6 fF on a, 22.3 fF on rc, 12.3 fF on the fold, 10.1 fF on y and 7.8 fF on g.

``make a1-bench`` holds the schematic bench against the prediction from the tables and the bench
after extraction against the one with the wiring (``doc/a1/compare_schematic.txt`` and
``doc/a1/compare_extracted.txt``, both with both predictions). The wiring takes 26 to 30 degrees
from the model's T1 and 21 to 28 degrees from the bench's, and nearly all of it comes from rc
and a, as the analysis above expects. The model's T1 after extraction is 9.3 to 38.2 degrees
against 21.6 to 46.8 degrees in the bench, 6.7 to 12.3 degrees low, which is about the error
the model already has on the schematic. T2 after extraction holds within 5 degrees except at
slow_cold (74.3 against 83.1 degrees). Every loop of the runs crossed unity once.

Attempts at T1
--------------

Each attempt was run at the five corners with the loop bench and the same fixture.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - least T1
   * - 1
     - first sizes of the design study (10/4 um followers, 1 uA buffer, Cc 0.62 pF)
     - -24.5 to -30.1 degrees, predicted (design study page)
   * - 2
     - A1 as above, but Rc of four 2.25/2 um units in series, Cc = 3 pF and the buffer's output
       device at gm/ID 20
     - 38.3 degrees at slow_cold and 44.5 at tt on the schematic. At slow_hot the follower loop
       did not close at the bottom of the swing. This run was a working run, and its printout
       was not kept.
   * - 3
     - Rc of short units, Cc = 2.5 pF, the buffer's output device at gm/ID 25 (this page)
     - 49.5 degrees on the schematic, 21.6 degrees after extraction

Two further changes were tried at tt and slow_cold on the schematic only. Doubling the buffer's
output current gained about 4 degrees. A tail that grows with absolute temperature narrowed fu's
spread from 2 to about 1.3, but only with Rc's reference kept at a fixed current. From the
analysis above, 45 degrees after extraction needs Rc·(Ca + Crc) at about a third of its value.
At a fixed gm1 that means a compensation network without a floating plate on the Rc node, or
about twice the gm of A1 for the same fu, which the supply row does not allow. A floating Rc
with Cc to ground would need its gate 0.45 V above A1's output, which at 1.08 V and the top of
the swing lies above VDD.

Layout
------

The cell is 2,908 um2 (``signoff run``, figure capmult_a1.area_um2), of which the cmim takes
about 1,670 um2. The devices sit in rows by type and well, with the two input pairs in rows of
their own, each unit ordered ABBA with a shorted dummy at each end, so the pairs' centroids
coincide. Every NMOS row has a substrate tie at both ends, and every n-well an ntap1 on its own
net (VDD, tp for the PMOS pair and switch, g for the buffer's output device). The wiring is
Metal1 inside the rows, Metal2 tracks along the rows and Metal3 between them, and the cmim's
plates reach Metal3 through via stacks. ``signoff run signoff/capmult.toml`` passes DRC, LVS
(37 devices and 6 ports) and extraction (168.6 fF of wiring) for the cell.
