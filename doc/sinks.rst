The regulated sinks
===================

The sinks at vc, vr and IP set the conductance at the bottom of the band, so each is a regulated
cascode (architecture, The block and Conductance at IP). A bottom device on the gate line vb
carries the current, an L = 4 um cascode above it gives the output d, and a booster drives the
cascode's gate g so that the bottom node a sits at a 100 mV reference. The bottom device then
runs below its own VDSsat, which saves about 0.14 V of the window at 125 C.
``dowse sinks designs/capmult_m9.toml`` sizes both cells from the gm/ID tables and prints their
model at every corner. ``make`` writes their netlists (``views/capmult_sink.spice`` and
``views/capmult_ip_sink.spice``, generated) and layouts.

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - d
     - the sink's output (vc, vr or IP in the block)
   * - vb
     - gate of the bottom device
   * - vref
     - the booster's 100 mV reference
   * - ibst
     - the booster's 10 nA bias, taken out of the cell
   * - VDD, VSS
     - supply

capmult_sink serves vc and vr at IB = 0.4 uA (bottom 0.86/4 um, cascode 2.2/4 um), and
capmult_ip_sink serves IP at (m + 1)·Ik = 4 uA (bottom 8.6/4 um in four fingers, cascode
22/4 um in eleven). The bias section that will make vb, vref and the 10 nA is not drawn yet, so
the benches feed them from ideal sources.

Booster
-------

The booster is a PMOS-input folded cascode into a PMOS common-source stage, with a 12 um cmim
from its output g to the fold node on the reference side. Its input pair (MP1, MP2, 0.5/8 um)
compares a with vref, so its input sits at 100 mV, which a PMOS pair can reach and an NMOS one
cannot: an lv NMOS at 35 to 70 nA has a VGS of only 0.02 to 0.10 V at the fast corners at 125 C
(DR-28). The pair runs at 5 nA a side, a quarter of the fold cascodes' 20 nA. Above
gm(fold cascode)/Cc the loop gain levels off at about gm(pair)/gm(fold cascode), and with the
pair at the fold's current that plateau left the review's version 2.4 to 3.4 dB of gain margin.
The NMOS cascode bias nbc comes from a narrow PMOS diode to VSS in its own well (MNBD, 0.3/8 um),
because an NMOS diode at 10 nA has a VGS of only 40 to 90 mV at ff and 125 C. The fold sinks
and the second stage's sink have L = 16 um for gain with the PMOS output conductance budgeted.
Each booster draws 90 nA by design, inside the 140 nA that the seven boosters' 1 uA gives each.

These choices come from a working study with ideal bias (``doc/review/boosters``), which met
every requirement that it ran at the five corners except the vc sink's harmonics at slow_hot and
fast_hot_low (DR-28, DR-29). The study did not run the IP sink's harmonics, which also miss the
thd row at 125 C and 1.08 V.

The model
---------

``dowse sinks`` takes the booster's DC gain from its two stages, with the PMOS output
conductance as the tables give it and as budgeted at the NMOS value (DR-13), and the sink's
output conductance as that of the plain cascode over the bottom device, divided by that gain.
At 125 C it adds the kit's PMOS drain junction on the first stage's output, about 0.11 nS per um
of drain at ff and 0.094 at ss (finding C-1), without which it was 3.8 times under a second
simulation at fast_hot_low. It leaves out the booster's offset, gate leakage, the NMOS
junctions, the cmim and everything above DC.

Benches
-------

``make sinks-bench`` runs two benches of ``signoff/capmult.toml`` with ``signoff sim`` at the five
corners, on the schematic and after extraction (``doc/sinks/``, generated), and holds each result
against the model and the requirements (``dowse.cells.sinkrows``). signoff prints only the first
figures of a long line, so the target reads every figure from the run's own logs. The bias is
ideal in both benches: the supply, the 100 mV reference, the 10 nA taken out of each ibst, and vb,
which a first DC pass finds on a replica of each bottom device held at 100 mV and ``alter`` sets.

- ``sinks`` (``benches/sink_cell.sp``) runs three copies of each cell with its output at the DC
  level of vc (0.3462 VDD) and 0.2 V either side. It prints the bottom VDS, the current, the
  output conductance at the DC level, the current's spread over the swing, the booster's gain and
  current, and the booster loop broken at the cascode's gate by voltage and current injection.
  ngspice cannot open a net inside a subcircuit, so the deck writes the flattened circuit, moves
  the cascode's gate onto the probe and loads it again. The extraction writes some fingers with
  drain and source swapped, so both orders are moved, and the post
  (``dowse.simulation.sinkloop``) fails when a device is left on the old gate. It reads every
  crossing of unity and of -180 degrees.
- ``sinkstart`` (``benches/sink_start.sp``) ramps the supply and every stand-in from 0 in 10 us
  and runs to 60 us, and drives a steady capmult_sink's output 200 mV peak at 10 kHz about the
  DC level. It prints the bottom VDS at the end, its spread over the last 10 us, and the
  harmonics of the sink's current over the last two periods against 1.26 uA, the IP current's
  fundamental. The vc sink's current error reaches IP through M1 and the m copies of M2, so the
  comparison counts it m + 1 times, as the conductance budget does.

Results
-------

All figures come from one run of ``make sinks-bench``, after extraction (``doc/sinks/extracted.txt``,
``doc/sinks/compare_*.txt``). Conductances are at the DC level, and the margins the least over
every crossing; every loop crossed unity once, at 42 to 85 kHz, and -180 degrees once.

.. list-table::
   :header-rows: 1

   * - corner
     - bottom VDS, mV
     - conductance, vc / IP sink, pS
     - booster gain, dB
     - booster, nA
     - phase margin, vc / IP, deg
     - gain margin, vc / IP, dB
     - harmonics x10, dB
   * - tt
     - 99.98
     - 2.7 / 27
     - 84.9
     - 100.6
     - 84.8 / 80.2
     - 15.2 / 12.8
     - -59.5
   * - slow_cold
     - 99.97
     - 1.3 / 13
     - 85.6
     - 110.9
     - 84.8 / 81.4
     - 15.2 / 12.8
     - -58.0
   * - fast_hot
     - 99.89
     - 23.7 / 249
     - 69.4 to 70.0
     - 112.8
     - 85.7 / 80.9
     - 18.1 / 15.7
     - -54.6
   * - slow_hot
     - 99.85
     - 22.0 / 219
     - 71.1
     - 107.1
     - 86.6 / 83.1
     - 17.4 / 15.3
     - -31.0
   * - fast_hot_low
     - 99.88
     - 26.6 / 278
     - 69.0 to 69.5
     - 112.6
     - 85.7 / 80.7
     - 18.2 / 15.9
     - -32.7

The conductances hold their shares, 150 pS for the vc sink and 1 nS for the IP sink, by a factor
of 3.6 at least, and the current moves by 0.26 nA at most over the swing. The model puts the
conductance 1.1 to 1.6 times under the bench and the gain 0.7 to 2.4 dB over it, inside the
comparison's factor of 3 and 6 dB. After the supply ramp the bottom sits within 0.15 mV of
100 mV at every corner, with 0.36 mV of drift over the last 10 us at slow_hot, a slow settle.

What does not hold is the harmonics of both cells at 125 C and 1.08 V (pending row
dowse:sizing:sink_thd). The vc sink's, counted m + 1 times, are -31.0 dB at slow_hot and
-32.7 dB at fast_hot_low against the thd row's -40 dB. The IP sink's own harmonics, counted once
because the cell sits on IP itself, fail the row at the same two corners. The table has no
figure for them, because sinkstart drives only capmult_sink's drain. In both cells the cascode
leaves saturation at the bottom of the swing and the booster, which crosses unity at 42 kHz or
more, cannot follow. In the working study an ideal 60 dB booster gave the vc sink -65.7 dB there
and a 6 um cmim -40.6 dB, but the smaller cmim cost the IP sink its margins.

Layout
------

capmult_sink is 1,923 um2 and capmult_ip_sink 2,263 um2 (``signoff run``), with 248 fF and 303 fF
of wiring. Both are placed by the row plan of A1 and A2, with MNBD in an n-well of its own on nbc, and the IP
sink's cascode in two parts of six and five fingers. ``signoff run signoff/capmult.toml`` passes
DRC, LVS (23 devices and 6 ports each) and extraction for both.
