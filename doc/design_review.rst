Design review
=============

The architecture plan was reviewed before any design work started. The reviewers had only the
requirements and the plan, and each finding came with a failing case worked through ngspice on
the kit's models. This page keeps the result, with the fix that went into the plan and the test
or run that covers each finding.

Findings
--------

Corner names are those of the specification (tt, slow_cold, fast_hot). Where a cell says "not
built yet", the part and its test stand on the pending list (``signoff/pending``) until they
land, and the cell names the test or run that will cover the finding.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - DR-1
     - At ss and -40 C an M1 unit at gm/ID 10.6 (0.6/7.2 um) needs 0.497 V of VGS at
       VSB = 0.6 V, so g would have to reach 1.10 V for IP at 0.6 V. The PMOS input pairs cap IP
       near 0.54 V, and at 125 C the cascoded sinks lift the bottom to 0.31 to 0.38 V. The
       window was 0.1 to 0.29 V wide, and a tran deck at 200 mV and 10 kHz gave 89% THD.
     - high
     - Each VGS, VSG and VDSsat is read at the current, VSB and corner of that device, and the
       window is intersected over corners and crossings. The followers sit in an isolated p-well
       with the bulk tracking vc, or in weak inversion. A buffer drives g up to one VSDsat below
       VDD. One DC rule for IP holds for all corners, and thd_in is measured as well.
     - The isolated p-well is drawn in the capmult_followers layout, which goes through
       signoff's DRC, LVS and extraction. A first VGS run of the M1 unit is in the next
       section. Not built yet: the headroom tests, the window figures in predictions.json at
       each corner and crossing, and the tran bench at each corner.
   * - DR-2
     - MR's drain sits at VDD - VSG4 (0.50 to 0.52 V at slow_cold) while its source follows
       IP. With an A1 stand-in and ideal sinks, ceq_in at 1 kHz fell to 97.6, 77.4 and 33.9 pF
       for IP at 0.3, 0.4 and 0.5 V, while ceq_ip stayed at 100 pF.
     - high
     - The replica term VDD - VSG4 - VDSsat(MR) is part of V_hi, and the M4/M5 mirror gets a
       low-voltage input about one VSDsat below VDD.
     - Not built yet: a headroom test with the replica term at its limit, and ceq_in and
       thd_in at slow_cold.
   * - DR-3
     - The gates of M1, MR and nine M2 units put about 100 fF on the output of A1, which makes a
       pole near ω1·Cc/Cg (0.5 to 1.2 MHz). With real followers and cmim and an ideal
       single-pole A1, T2 had 34 to 54 degrees of margin and T1 had 8.5 to 23 degrees at
       Cext = 10 pF. Raising T1 to 45 degrees by gm(A1) alone took 0.27 to 0.8 mS, which
       breaks the supply row.
     - high
     - Cg enters the NFL1 and NFL2 equations, a buffer drives the gate line, and A1 is sized
       against the kick row at 10 pF.
     - Not built yet: the loop equations in dowse.loops, a loop-gain run (Middlebrook injection
       at the inputs of A1) compared with them at each corner, and the kick bench.
   * - DR-4
     - The A2 of the reference has about 63 dB. At tt this left 30.5 nS at IP and a phase of
       -63.9 degrees at 100 Hz, against -90.0 degrees with an ideal A2. Above the dominant pole
       of A2 the same term becomes a Ceq error of 1.7%.
     - high
     - A2 gets a cascoded or gain-boosted first stage for at least 85 dB at 100 Hz, or gm2 is
       lowered. The prediction carries both the conductance and the gain term.
     - Not built yet: A2, the ac bench at 100 Hz, and a test of the A2 term against a second
       simulation.
   * - DR-5
     - The shares of the plan (5.0, 3.3, 3.3 and 2.0 nS) sum to 13.7 nS against a limit of
       11.1 nS, which gives -77.7 degrees at 100 Hz. At fast_hot with bcs capacitors Ceq is
       86 pF, the limit drops to 9.5 nS and the phase is -75.8 degrees.
     - high
     - The budget is set at the least Ceq of any corner and half of it is kept as margin
       (1.5 nS for the vc sink and 1 nS each for the IP sink, IX and the A2 term). The replica
       sinks get the same budget for the IN rows.
     - Not built yet: a test that sums the shares at the least Ceq, and the phase rows at
       fast_hot.
   * - DR-6
     - With ideal amplifiers at tt, ceq_in was 96.2 pF against 99.3 pF for ceq_ip, because
       MR's VDS moves with vr while M1's does not. At fast_hot ceq_in was 87.4 pF.
     - medium
     - MR's drain is held at a fixed VDS above vr, and the residual is carried in the
       prediction.
     - Not built yet: the replica drain hold, and ceq_in from the ac bench against the
       prediction at each corner.
   * - DR-7
     - With IP driven by a current source, only the 10 MOhm resistor sets the DC level of IP. An IX
       error of 0.5% (40 nA) or 1 mV of A2 offset moves IP by 0.32 to 0.4 V, out of the
       window, and the kick row would then measure a parked block.
     - high
     - A slow servo in the bench (crossover below 1 Hz, an ideal element of the bench only)
       holds the DC level of IP and supplies the residual current, which the bench prints beside
       the kick figure.
     - Not built yet: the kick bench with its servo and the printed servo current.
   * - DR-8
     - The requirements name a copy with the replica device halved, and the plan had halved C'
       instead. Halving MR alone moved the replica current at 1 kHz by +0.08% (tt), +0.85%
       (slow_cold) and +0.05% (fast_hot), which no row can catch.
     - medium
     - Both copies are [[fault]] entries against ceq_in, and the C'-halved copy must be
       caught. The MR-halved copy has no fix, because C' and not MR sets the replica current
       at 1 kHz. It is expected to be missed and is listed as a miss with these figures.
     - Not built yet: the two replica faults, replica_cap_halved and
       replica_transistor_halved.
   * - DR-9
     - The tables stopped at VSB = 0.6 V while the followers reach about 0.8 V, and a dense
       grid came to about 700 MB.
     - medium
     - VSB runs to 1.0 V on the fixed grid of the plan, values are stored as float32, sf and fs
       are swept only at -40 C and 125 C, and a lookup outside the grid raises an error.
     - Not built yet: the gm/ID tables with a test just past each edge, and the build-size
       budget.

Second review of the plan
-------------------------

A second review of the plan raised three cases. They were found by reading the plan and the
specification, and that review simulated nothing. The table sums up their state, and the
sections below give each case and what was run here.

.. list-table::
   :header-rows: 1
   :widths: 8 42 20 30

   * - case
     - subject
     - state
     - pending key
   * - 1
     - no single DC level of IP fits the 200 mV swing at 1.08 V both hot and cold
     - open, follower part run
     - dowse:headroom:review2_window
   * - 2
     - the kick row passes with almost no phase margin
     - not built yet
     - dowse:loops:review2_margin
   * - 3
     - an oscillation in the replica branch passes all rows
     - not built yet
     - dowse:sizing:review2_replica_ripple

Case 1. Input window hot and cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At 125 C the cascoded sinks put V_lo above 0.3 V, so the DC level of IP must be above 0.5 V to
leave room for the 200 mV swing. At ss, -40 C and 1.08 V the window must then reach 0.7 V,
which leaves 0.38 V below VDD for IX and M3 together, and only about 0.22 V for VGS3. The plan
gives 0.50 V of VGS for M1 there (VSB = 0.6 V, gm/ID 10.6). The case expects weak inversion to
recover roughly 0.2 V of that, and it finds that the PMOS input pairs of A1 and A2 would get only
0.30 V of VSG. Its suggested fix is a PMOS folding cascode for M3 from x to IP with a fixed gate
bias, MR's drain held at the level of x, and complementary input pairs in A1 and A2. The plan does
not carry that fix yet.

We ran the follower part of the case on the kit's models. One M1 unit as picked for the first
layout (sg13_lv_nmos, W = 10 um in two fingers of 5 um, L = 4 um) is biased at 0.4 uA and
VDS = 0.3 V, with its source at 0.6 V and the bulk either on the source, as in the isolated
p-well, or on VSS. VGS is read where a DC sweep crosses 0.4 uA, and gm/ID is the device's gm/ids
at that operating point. The slope of ln(ID) in the sweep agrees with it to 0.01%. The deck is
``doc/review/case1_follower_vgs.sp`` and its printout ``doc/review/case1_follower_vgs.txt``.

.. list-table:: M1 unit at 0.4 uA and VDS = 0.3 V, one ngspice 45 run of case1_follower_vgs.sp
   :header-rows: 1

   * - process
     - temperature
     - bulk
     - VSB
     - VGS
     - gm/ID
   * - ss
     - -40 C
     - source
     - 0
     - 0.261 V
     - 34.4
   * - ss
     - -40 C
     - VSS
     - 0.6 V
     - 0.327 V
     - 35.0
   * - ff
     - 125 C
     - source
     - 0
     - 0.049 V
     - 20.4
   * - tt
     - 27 C
     - source
     - 0
     - 0.172 V
     - 27.2

For the follower, weak inversion and the isolated well together bring VGS1 at ss and -40 C from
the plan's 0.50 V down to 0.26 V. Weak inversion gives most of it (from 0.50 V to 0.33 V with
VSB = 0.6 V), and the well the remaining 66 mV. The M1 term of V_hi is VG_max - VGS1, and VG_max
is VDD less the VSDsat of the output device of the buffer. For V_hi = 0.7 V at 1.08 V, VGS1 and
that VSDsat must therefore fit in 0.38 V together. With the well this leaves about 0.12 V for
the buffer, more than the 60 to 80 mV (3 to 4 kT/q at -40 C) that an output device in weak
inversion needs. The buffer is not built yet, so that part is an estimate and not a run. With
the bulk on VSS only 53 mV would be left, and at the top of the swing VSB is 0.7 V rather than
0.6 V, so on this estimate the M1 term fits only with the isolated well. The ff and tt rows show
how far VGS1 moves across corners with the bulk on the source (0.05 V to 0.26 V).

This run does not settle the VGS3 share. The M1 unit needs 0.26 V even with VSB = 0, which is
40 mV above the 0.22 V that the case leaves for M3, so an NMOS level shift built like the M1 unit
would not fit. M3, IX and the input pairs of A1 and A2 are not built yet. The case stays open on
the pending list as dowse:headroom:review2_window until the headroom code and the tran bench exist.

Case 2. Margin of the input loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kick row can pass with almost no phase margin, and no bench measures the margin itself. A T1
crossing at 10 MHz with 1 degree of margin rings with a time constant of about 2 us and has died
out by 50 us, so the row reads close to 0 mV. Nothing was run for this case, because the
loop-gain bench is not built yet. When it is, it will run on the extracted netlist, print the
T1 margin at Cext = 10 pF and the T2 margin at each corner, compare both with the
prediction of Dowse, and fail below 45 degrees. The case stands on the pending list as
dowse:loops:review2_margin.

Case 3. Ripple in the replica branch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An oscillation in the replica branch, at the low-voltage input of M4/M5 or in the loop that
holds MR's VDS, passes all rows of the specification, because nothing there feeds back to IP.
Nothing was run for this case, because the replica mirror and the kick bench are not built yet.
When they are, the kick bench will also print the peak-to-peak of the IN current from 50 us to
100 us with IN held, and fail above a stated limit. The case stands on the pending list as
dowse:sizing:review2_replica_ripple.
