Design review
=============

The architecture plan was reviewed before any design work started, and again after the first
cells and after A1 and A2 were built. Each finding came with a failing case worked through
ngspice on the kit's models. This page keeps the result, with the fix that went into the plan
and the test or run that covers each finding.

Findings
--------

Corner names are those of the specification (tt, slow_cold, fast_hot, slow_hot and
fast_hot_low). Where a cell says "not built yet", the part and its test stand on the pending list (``signoff/pending``) until they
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
       section. ``dowse.equations.headroom`` reads every device at its own current, VSB and corner and
       computes the window at the 5 corners and 7 crossings, with ``tests/test_headroom.py``
       (the design study page). Not built yet: the window figures in predictions.json and the
       tran bench at each corner.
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
     - The loop equations in ``dowse.equations.loops`` carry Cg, the buffer pole and Rc·Cg
       (``tests/test_loops.py``). A Middlebrook run on the kit follower row with a
       behavioural A1 agreed with them within 3.4 degrees at tt and slow_cold (the design study
       page). A1, its Rc·Cc and a buffer that keeps the gate load off the compensation node are
       drawn, and the loop bench measures both loops on the kit follower row at the five corners,
       schematic and extracted (the A1 page). Not built yet: the loop bench on the whole block,
       and the kick bench.
   * - DR-4
     - The A2 of the reference has about 63 dB. At tt this left 30.5 nS at IP and a phase of
       -63.9 degrees at 100 Hz, against -90.0 degrees with an ideal A2. Above the dominant pole
       of A2 the same term becomes a Ceq error of 1.7%.
     - high
     - A2 gets a cascoded or gain-boosted first stage for at least 85 dB at 100 Hz, or gm2 is
       lowered. The prediction carries both the conductance and the gain term.
     - A2 is drawn with a gain-boosted folded cascode (the A2 page). Its bench gives 71.6 to
       86.1 dB of loop gain at 100 Hz over the five corners and the swing, and
       ``benches/a2_term.sp`` measures the A2 term against an ideal A2 (``make a2-bench``), with
       ``tests/test_a2.py`` holding it against the prediction. Not built yet: the ac bench at
       100 Hz. See also finding A2-1 below.
   * - DR-5
     - The shares of the plan (5.0, 3.3, 3.3 and 2.0 nS) sum to 13.7 nS against a limit of
       11.1 nS, which gives -77.7 degrees at 100 Hz. At fast_hot with bcs capacitors Ceq is
       86 pF, the limit drops to 9.5 nS and the phase is -75.8 degrees.
     - high
     - The budget is set at the least Ceq of any corner and half of it is kept as margin
       (1.5 nS for the vc sink and 1 nS each for the IP sink, IX and the A2 term). The replica
       sinks get the same budget for the IN rows.
     - ``tests/test_loops.py`` sums the shares at the least Ceq of any corner (9.52 nS, 4.76 nS
       usable) and tries a part 0.1 nS over its share. Not built yet: the phase rows at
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
     - The tables of ``doc/tables.rst``. ``tests/test_lookup.py`` tries a point just past
       each edge of every axis, and ``tests/test_tables.py`` holds the tables' size under the
       150 MB budget (87.3 MB).
   * - DR-10
     - At 1.08 V and 125 C the cascoded sinks put the bottom of the window near 0.27 V, while at
       ss and 125 C the NMOS level shift M3 and the cascoded IX held the top at 0.559 V. Summing
       kit figures of single devices at ten corner and crossing cases, no DC level of IP left
       200 mV on both sides. The best missed by 98 mV with a PMOS input pair and by 139 mV with
       an NMOS pair. An M1 unit in the isolated well needs 0.261 V of VGS at ss and -40 C.
     - high
     - M3 becomes a PMOS folding cascode from x to IP with a fixed gate bias vb3, so x sits at
       VDD - 2 VSDsat(IX). A1 and A2 get complementary input pairs, and each sink is a
       regulated cascode with its bottom device near 100 mV. The window then spans 0.27 V to
       0.645 V at the binding cases, and a level near 0.38 V clears the swing by 64 mV on the
       flatness rule. ss and ff at 125 C and 1.08 V become the corners slow_hot and
       fast_hot_low. The follower part was run here (see below).
     - ``dowse study`` computes the window at every corner and crossing for both cores and
       three input stages. The first core finds no level (57.9 mV short), and the changed
       core with complementary pairs clears the swing by 23.9 mV at v(IP) = 0.3462 VDD on the
       flatness rule (45 mV short on the share rule). A DC sweep of a kit slice of the core
       matched the top within 1 mV at slow_hot and fast_hot_low (the design study page). Not
       built yet: the tran bench at the five corners.
   * - DR-11
     - With 10 pF on IP and T1 crossing at 10 MHz with 1 degree of margin, the 1 pC kick rings
       with a time constant near 2 us and has died out by 50 us. The kick row then reads close
       to 0 mV and passes, and no bench measured a margin that the predicted one could be held
       against.
     - high
     - Two rows, t1_margin and t2_margin (at least 45 degrees), measured by a loop bench that
       injects both a voltage and a current at a cut in a copy of the netlist under test.
     - The loop bench (``dowse.simulation.loopbench``, with ``tests/test_loopbench.py`` against a hand
       two-pole loop) runs as a signoff command bench on A1 with the follower row at the five
       corners, compared with the prediction (the A1 page). Not built yet: the bench on the whole
       block. Rows t1_margin and t2_margin are pending.
   * - DR-12
     - An oscillation at a few MHz in the local loops of the replica branch (the mirror input
       and the hold on MR's drain) never reaches IP, so the ac, op, tran and kick rows all pass
       while IN carries a large ripple current.
     - medium
     - The kick bench also prints the peak-to-peak IN current from 50 us to 100 us with IN held,
       in row kick_in (at most 10 nA).
     - Not built yet: the kick bench. Row kick_in is pending.
   * - DR-13
     - In weak inversion at tt the kit's lv PMOS gives gm/gds of 470 (L = 0.5 um) to 3,000
       (L = 8 um), against 33 to 65 for the lv NMOS. The phase rows at 100 Hz lean on IX, M3 and
       M5, so the block could pass on an output conductance that silicon will not have.
     - medium
     - Every PMOS output conductance is budgeted at the greater of the model's value and the
       NMOS value at the same L and gm/ID, and the datasheet gives the phase at 100 Hz both
       ways. The signoff benches keep the kit's models as they are.
     - ``dowse.equations.loops.budgeted_gds`` and its test in both orders. Not built yet: its use on
       every PMOS of the sized block, and the two columns of the datasheet.
   * - DR-14
     - At slow_cold an 8 uA IX sized for the 0.645 V top at slow_hot puts x at 0.90 V. An NMOS
       cascode holding MR's drain there needs its gate at 1.07 V to 1.27 V. Below VDD it leaves
       MR 0.03 V of VDS at the top of the swing against 0.09 V of VDSsat, and ceq_in and thd_in
       fail as in DR-2.
     - high
     - The replica copies the core at 1/(m+1) scale. IX' = IB + Ik feeds MR's drain, and M3', a
       copy of M3 on vb3, holds it at the level of x and returns Ik - ic to the M4/M5 mirror
       that drives IN. This costs about 0.4 uA of supply.
     - Not built yet: MR's drain against x in the core bench at the five corners, and ceq_in
       and thd_in at slow_cold.
   * - DR-15
     - M4's drain had to sit above x plus the cascode's VDSsat (0.10 to 0.12 V of VSD) while
       M5 sat at VDD/2. PMOS units at 0.4 uA gave a ratio error of +7.2%, +4.8% and +3.3% at
       L = 2, 4 and 8 um, so ceq_in reached 115.3 pF at slow_cold with wcs capacitors, and
       +19% to +32% with the NMOS gds of DR-13.
     - high
     - M4 and M5 are cascoded so that both run at the same VDS, and the residual ratio error is
       predicted with the rule of DR-13.
     - Not built yet: the mirror's ratio error in the core bench, and ceq_in at every corner.
   * - DR-16
     - With fu = 1.5 MHz and Cext = 10 pF, T1 crosses near 15.8 MHz, and three non-dominant
       poles at 2.5 times that leave 34 degrees. Where both pairs of a plain complementary
       stage conduct (fast_hot_low at 0.38 V) the doubled gm leaves 4.5 degrees. Node x
       measured 37 MHz at slow_hot, and the Rc·Cg pole was missing. Holding 45 degrees over a
       2:1 gm range took about 100 uS, which puts A1 alone above 20 uA.
     - high
     - A1 gets a constant-gm input stage. The margins are summed at the greatest gm with Rc·Cg
       included, fu is set no higher than the phase row at 100 kHz needs (about 1 to 1.5 MHz),
       and the follower units stay small.
     - ``dowse.equations.loops`` takes the least and greatest gm of each input stage over the swing, and
       the study shows the plain complementary stage doubling it (9.3 to 17.4 uS at slow_hot)
       where the constant-gm stage stays within 15%. A1 is now drawn with one PMOS pair on a
       forward-biased well instead, whose gm stays within 10% over the swing
       (``test_pair_gm_flat_over_the_swing``), and its loop bench runs at the DC level of IP and
       0.2 V either side at the five corners (the A1 page). Since DR-19 fu is set at 0.6 MHz at
       tt. It falls to 0.40 MHz at 125 C because both gm(A1) and gm1 come from fixed currents
       (``make a1-bench``). Not built yet: the bench on the whole block, and the supply row.
   * - DR-17
     - With IP on a current source and 10 pF, the only DC path is the block's own conductance,
       at most 4.75 nS by design. A residual of 1 nA moves IP by 0.21 V and one of 40 nA by
       8.4 V, so the operating point parks IP at a rail and the AC run linearises a parked
       block.
     - medium
     - The loop bench holds the DC level of IP with the kick bench's slow servo and prints the
       servo's current.
     - A1's loop bench prints the servo's current at every corner and level (the A1 page).
       Not built yet: the same on the whole block.
   * - DR-18
     - An M1 unit at 0.4 uA has gm1 of 8.1 uS at 125 C, 10.9 uS at tt and 13.9 uS at -40 C, so
       m·gm1 spans 73 to 125 uS. At 85 dB the A2 term is 4.1 to 7.0 nS against its 1 nS share.
       At tt with the other shares full this gave 9.0 nS, and with only one A2 pair on 14.5 nS
       and -77 degrees at 100 Hz, which fails phase_ip.
     - medium
     - A2's gain follows from its 1 nS share at the least gm over the swing, about 102 dB at
       100 Hz, with a gain-boosted first stage.
     - ``dowse.equations.loops.a2_gain_needed`` gives 97 to 102 dB over the five corners (the design
       study page). A2's loop gain in its cell bench at the five corners stands beside the
       prediction on the A2 page. It reaches 71.6 to 86.1 dB and not the 102 dB of this row,
       which stays open in the pending list, for the reason of finding A2-1. Not built yet:
       the phase rows at 100 Hz.
   * - DR-19
     - With the zero 1/(Rc·Cc) on the follower pole, T2 is an integrator with a phase error of
       atan(100 kHz/fu) at 100 kHz, so fu stays near 1 MHz and T1 crosses at 3 to 12 MHz. Rc =
       C/(gm1·Cc) is then about 400 kOhm at Cc = 2.5 pF. Extraction puts 20.6 fF on the node
       between Rc and Cc (the cmim's bottom plate) and 9.9 fF on A1's output, which makes a pole
       near 13 MHz. T1 fell from 49.5 degrees on the schematic to 21.6 degrees after extraction
       at slow_cold (31.6 at tt and 35.0 at slow_hot). A larger Cc lowers Rc but grows the
       plate in step.
     - high
     - The zero is placed at 3 to 5 times the follower pole. With ωz = 4ω1 a two-pole model
       gives 3.5 degrees of error at 100 kHz at tt (5.5 at 125 C) against 5.7 and 8.1 for the
       integrator, 58.7 degrees of T2 before other poles, T1 crossing at 5 MHz rather than
       11 MHz, and a quarter of the first Rc. The margins are summed with the node capacitances
       of the extracted cell.
     - A1 has its zero at 4.5 times the follower pole and T2 crossing at 0.6 MHz at tt, with Rc
       at 196 kOhm. ``make a1-bench`` runs the loop bench at the five corners and three levels on
       the schematic and after extraction, and prints beside it a prediction with the node
       capacitances that ``dowse.simulation.extracted`` reads from the extracted cell (the A1
       page, doc/a1/model.txt). With every cell extracted T1 of the repaired A1 (DR-35) is 50.9
       to 58.4 degrees and crosses at 1.9 to 4.6 MHz, and the error of H at 100 kHz at the DC
       level is 2.62 to 4.34 degrees.
       ``test_extracted_wiring_lowers_t1_and_a_and_rc_cost_most`` holds the loss on a and rc.
       Rows t1_margin and a1_h_error_ends stay pending. Not built yet: the
       phase rows at 100 kHz.
   * - DR-20
     - DR-18 took the A2 term as m·gm1/\|A2|. A controlled source of 63 dB that drove s2 as a
       voltage gave 68.6 nS at IP at tt and 100 Hz, but the same loop gain through a
       transconductance, as MO is, gave 0.00 nS. A2 as drawn gave -0.16 to 0.16 nS over the
       corners with 71.6 to 86.1 dB. Because MO's current feeds s2, the M2 row follows g as M1
       does, and the term is (gds(MO) - jω·m·C)/(1 + T).
     - medium
     - The plan takes that term. A2 then needs about 64 dB at 100 Hz, and fu(A2) of 3.4 MHz or
       more to keep its 1.5 degrees at 100 kHz (architecture, A2, the m-ratio loop).
     - ``benches/a2_term.sp`` measures the term at the five corners and over 120 mismatch
       samples at tt and slow_cold, and prints the term at 100 kHz and the phase at 100 Hz that
       it gives (``make a2-bench``, the A2 page). After extraction the term is -0.02 to 0.85 nS
       at 100 Hz with 57.7 dB or more of gain, and its phase at 100 kHz 0.81 degrees at most,
       while fu(A2) is 0.83 to 2.38 MHz, under 3.4 MHz at every corner, because the RC's zero
       sits below A2's crossover for T1 (DR-34, row dowse:sizing:a2_fu).
       ``tests/test_a2.py`` holds the model's term against the bench, and the model misses at tt
       and slow_hot (a strict xfail and row dowse:predict:a2_term). Not built yet: phase_ip at
       100 Hz and 100 kHz.
   * - DR-21
     - A1 with its buffer drew 9.4 to 13.3 uA and A2 2.2 to 2.8 uA. With the 12.8 uA core and
       IBIAS this left 0.6 uA of the 30 uA row for the seven boosters and the bias section.
       A1's buffer alone took 4 uA, and each cell ran its own reference diode and bias branches.
     - high
     - Every part gets a budget (A1 with its buffer 8 uA, A2 2.5 uA, the boosters 1 uA and the
       bias section 2 uA), and 3.2 uA is held back. The lower T1 crossover of DR-19 lets the
       buffer's pole come down with its current.
     - The cell benches print the supply of A1 and A2 at the five corners (``make a1-bench``,
       ``make a2-bench``). A1 with its buffer draws 7.05 uA by design
       (``test_supply_by_design_within_budget``) and 7.22 to 7.49 uA in its bench, within its
       8 uA (``test_compare_supply_against_its_budget`` holds the comparison). The 6% over the
       design stays as row dowse:predict:a1_supply. The boosters and the bias section come with
       the core cells. Not built yet: the supply row of the whole block.
   * - DR-22
     - Above A2's closed-loop bandwidth s2 is fed only by MO's current, so the M2 row stops
       carrying m·ic and T1's factor falls from about 10.5 toward 2, with A2's lag. With vc
       copied ideally onto s2, as in the first loop fixture, T1 had 62.4 to 66.2 degrees. With
       the A2 cell on s2 it had 31.3 (slow_cold), 35.0 (tt), 38.1 (slow_hot), 42.4 (fast_hot)
       and 42.6 degrees (fast_hot_low). The first A1 drops in the same way, from 60.5 to 25.0
       degrees at tt on the schematic. The kick row misses it, because the ringing dies within a
       microsecond.
     - high
     - The model takes T1 = T2·(1 + C/(Cp + Cext)·(1 + m·TA2/(1 + TA2))), every loop fixture
       carries the A2 cell, and the sizing keeps A2's lag out of T1's crossover. In a study
       after the review, 10 pF in series with 5 kOhm from s2 to VSS, with A2's capacitor at h
       cut from 100 fF to 25 fF, held T1 at 51.0 to 57.4 degrees at the DC level (ideal parts
       in the study). The plan takes that series RC (architecture, NFL1).
     - The RC is drawn as the cell capmult_rc: 3.5 kOhm of rppd into 3,200 um2 of lv PMOS gate
       on VDD (DR-34), clean in DRC and LVS. A2's own loop with it, every crossing read, keeps
       47.2 degrees or more after extraction at the five corners and three levels
       (``make a2-bench``, the A2 page). A1's loop fixture carries capmult_a2 and capmult_rc on
       s2 (``benches/a1_loop.sp``, ``test_loop_fixture_carries_the_a2_cell``), and ``dowse
       amplifiers`` takes the row's share with the RC (finding A1-1,
       ``test_row_share_by_hand_with_the_rc``). With every cell extracted T1 was 49.1 to 57.8
       degrees with the A1 of that time, and is 50.9 to 58.4 after the repair of DR-35
       (``make a1-bench``, the A1 page), and the model puts 4.2 degrees at most of the loss on
       the path through A2 (``test_a2_in_t1_costs_margin``). Row t1_margin stays pending
       until the whole block is built.
   * - DR-23
     - The A2 term also holds m·gm1·dVos/dVcm. With 2 mV in series with the + gates of the NMOS
       pair only, the a2term bench moved from 0.026 to -18.1 nS at tt and from -0.158 to
       -135 nS at slow_cold at 100 Hz, and -2 mV gave +19.0 and +155.8 nS. At tt -18 nS puts
       phase_ip near -105 degrees. A 10 kHz, 200 mV transient with a behavioural A1 gave -34 dB
       of THD at slow_cold with 2 mV, against -68 dB with matched pairs. The nominal benches
       cannot show this because their pairs match, and no row read the phase over mismatch.
     - high
     - A2 gets an input stage whose offset does not move over the swing, the model carries the
       term, and the phase_yield row is added (36 of 40 samples with all four phase rows met,
       tt, 1.08 V). A study after the review found such a stage in one PMOS pair with its
       n-well 0.25 V to 0.3 V below its tail. The pair's part stayed under 2e-6 per volt at every
       corner, and the sinks added -3.4e-6 to -1.7e-5 per volt at the DC level.
     - A2 has one PMOS pair with its well below a replica of its tail (0.239 to 0.301 V at the
       DC level, row dowse:sizing:a2_well_bias). The a2term bench over 120 mismatch samples
       gives a sigma of 2.72 nS at tt and 4.88 nS at slow_cold after extraction, and with the
       other shares at their budgets the phase at 100 Hz leaves -100 to -80 degrees in 1 sample
       of 120 at tt and 3 at slow_cold (``make a2-bench``, the A2 page). ``dowse a2`` predicts that sigma from the Pelgrom
       sigma of the pair, the sinks and the mirror to a factor of two. The fixed cases of
       ``tests/cases/a2`` (2 mV on a pair device and on a sink) run in ``tests/test_a2cases.py``:
       their THD at slow_cold is -61.0 and -54.6 dB, and their term at slow_cold 2.3 and 4.2 nS,
       past the 1 nS share (strict xfails, row dowse:sizing:a2_offset_cases). Not built yet: the
       phase_yield row of the whole block.
   * - DR-24
     - At the DC level the first A1 draws 2.02 uA in its own bias branches, 5.74 uA in its tail
       and folding stage and 3.90 uA in its buffer at tt (2.22, 6.58 and 3.98 uA at fast_hot),
       with its 0.5 uA reference on top. The constant-gm switch sends the PMOS tail's current to
       ground and draws it again through the NMOS tail. Cutting the buffer's source from 3 to
       1 uA took T1 with the A2 cell to 28.2, 31.1 and 38.5 degrees (slow_cold, tt, fast_hot).
     - high
     - The steered tail current returns into the fold, the bias branches are shared, and the
       budget is held at fast_hot with T1 measured with the A2 cell.
     - A1 has one PMOS pair on a forward-biased well and no switch, so its tail current flows
       into the fold sinks, and the tail, cascode, Rc and buffer biases share one vbp branch (the
       A1 page). Its cell bench draws 7.38 uA at fast_hot and 7.49 uA at most, and T1 with the A2
       cell is 41.9 degrees at fast_hot after extraction (``make a1-bench``).
       ``test_pair_gm_flat_over_the_swing`` holds the pair's gm within 10% over the swing. Not
       built yet: the supply row of the whole block.
   * - DR-25
     - At the operating point Rc is 344 to 356 kOhm at four corners and 444 kOhm at slow_hot,
       while gm1 runs from 11.56 to 6.86 uS, so ωz/ω1 spans 0.99 to 1.66. With the zero near
       4.9ω1 at tt, T2 at fast_hot has 48.9 degrees on the schematic with \|H| peaking at 1.40.
       At the 0.62 MHz crossover the two-pole model gives 5.85 degrees of error at 100 kHz at
       slow_hot.
     - medium
     - The model takes each corner's own ratio, with the wcs and bcs capacitors, and Rc is
       biased so that the ratio holds within about 20%.
     - Rc's diode runs at the follower unit's current density at tt, and since the repair of
       DR-35 its current falls with temperature, so the ratio in the model spans 4.31 to 4.64
       against 4.50 at tt (doc/a1/model.txt). An ngspice operating point of Rc and M1 gives 4.13
       to 4.24, within a tenth of tt (``test_ratio_against_ngspice``,
       ``test_ratio_tracks_within_a_fifth_where_a_fixed_rc_does_not``). T2 after extraction is
       49.2 degrees or more, with \|H| peaking at 1.37 at most (``make a1-bench``, row
       t2_margin).
   * - DR-26
     - A mirror pole at 3 MHz lags 1.91 degrees at 100 kHz, past its 1.5 degree share, and the
       first mirror's pole of 2.44 MHz at 125 C lags 2.35 degrees.
     - low
     - The mirror pole, with M5's cascode pole, sits at 3.8 MHz or more at every corner. The
       plan has since moved from the pole to the lag at 100 kHz (the plan's review record,
       DR-32).
     - Not built yet: the mirror's lag in the core bench at the five corners, which comes with
       the step that draws the core cells.
   * - DR-27
     - The first A2's loop gain comes back above one near 38 MHz (1.25 at 40 MHz at tt) through
       its PMOS booster loops. The second crossing has about 22 degrees at tt and 3 to 7 degrees
       at slow_cold and fast_hot. The peak stays with g grounded and goes with 20 fF on each
       PMOS booster's output (one crossing, 7.3 MHz and 75.7 degrees at tt). A2's cell bench
       reads ``when mag=1 fall=1`` and the loop bench took the first crossing from above, so
       both reported 61.8 degrees or more. The same reading made a review deck report 87 degrees
       for 10 pF on s2, where the first of three crossings had about 23.
     - high
     - Every margin is the least over all crossings of unity, and a loop that crosses more than
       once says so. Each PMOS booster output of A2 gets 20 fF.
     - ``dowse.margins.margin`` takes every crossing of unity and returns the least margin and the
       number of crossings. The loop bench and the loop deck of the design study read their
       margins through it. ``tests/test_loops.py`` tries it on a loop that crosses three times
       with its worst margin first and last (``test_margin_three_crossings_worst_first`` and
       ``test_margin_three_crossings_worst_last``), and on a loop that never crosses and a
       garbled loop, which must fail. A2's cell bench writes each loop to a file and reads every
       crossing with ``dowse.simulation.loopdata`` (``tests/test_loopdata.py``, with a resonant
       loop that crosses three times). Every A2 loop crosses once on the schematic and after
       extraction, with 20 fF on each PMOS booster and 10 fF on each NMOS booster (finding A2-3).
   * - DR-28
     - A common-source NMOS booster holds the sink's bottom node at its own VGS, 143 mV at ff
       and 125 C and 332 mV at slow_cold. At slow_cold the vc sink's cascode then had 42 mV
       across it, the vc sink measured 2.52 nS against its 0.15 nS share and gave -23.4 dB of
       THD over the 10 kHz swing. A common-gate booster has the wrong sign and latched.
     - high
     - A booster whose input sits at 100 mV: a PMOS-input folded cascode into a PMOS
       common-source stage, as the review's booster study found, with the pair at a quarter of
       the fold cascodes' current for its gain margin.
     - A working study (``doc/review/boosters``, an ideal 100 mV reference and 10 nA bias) holds
       the bottom at 99.85 to 99.98 mV for the vc and IP sinks at the five corners, with 16.5 and
       13.6 dB of gain margin at least and a clean start from a supply ramp. Referred to its own
       current the vc sink's harmonics are -31.4 dB at slow_hot and -33.2 dB at fast_hot_low.
       ``dowse sinks`` sizes the vc, vr and IP sinks after that design, drawn as capmult_sink and
       capmult_ip_sink. ``make sinks-bench`` after extraction: the bottom at 99.85 to 99.98 mV,
       one crossing each with 80.2 degrees and 12.8 dB of margin at least, a clean start at
       every corner, and the vc sink's harmonics counted m + 1 times at -31.0 dB at slow_hot and
       -32.7 dB at fast_hot_low (pending row dowse:sizing:sink_thd). Not built yet: the sources
       and the sink at IN, and the benches of the core.
   * - DR-29
     - A one-transistor booster gives 25 to 36 dB, where the vc sink needs 49 to 54 dB at the DC
       level (57 dB at 0.274 V and 125 C) for 6.7 GOhm. At fast_hot the vc sink measured 0.94
       nS, which alone takes the 10 degrees at 100 Hz.
     - high
     - Boosters of two stages, 60 dB or more below their dominant pole, inside the 1 uA of the
       seven (about 140 nA each).
     - The same study gives 63.3 dB or more below the dominant pole with the PMOS gds budgeted
       (55.5 to 60.4 dB at 100 Hz, above the loop's dominant pole), 27.6 pS at most for the vc
       sink and 288 pS for the IP sink at the DC level (48.7 and 505 pS budgeted), at 100.5 to
       112.8 nA per booster. ``make sinks-bench`` after extraction: 69.0 dB or more at 0.1 Hz
       with the kit's PMOS gds, 26.6 pS at most for the vc sink and 278 pS for the IP sink, at
       100.6 to 112.8 nA; the gain with the PMOS gds budgeted is modelled by ``dowse sinks``
       (63.3 dB or more in the study), not simulated in the bench.
   * - DR-30
     - At the bottom of the swing at 1.08 V even a 60 dB booster leaves the vc sink at 1.30 nS,
       8.7 times its share, while its current stays flat to -81 dB.
     - medium
     - V_sink is set by the flatness over the swing, and the share is held at the DC level,
       where the phase rows are measured.
     - The window study's flat rule is this rule: the current moves by at most 0.3% of the peak
       signal current over the swing, and the conductance at mid-swing, the DC level, meets the
       share (the design study page, ``test_headroom.py``). The study of the boosters measured
       0.024 nA of spread over the swing for the vc sink and the share held at the DC level, and
       bench sinks gives 0.26 nA at most for both cells after extraction.
   * - DR-33
     - The a1loop bench is a command bench on capmult_a1, so signoff hands it A1's extracted
       netlist alone, and its command took the followers, the caps, A2 and the RC from their
       schematics. With every cell extracted T1 fell to 32.6 to 41.2 degrees, against 35.3 to
       44.2 in the printouts.
     - high
     - In the extracted view every cell of a loop is extracted. ``make a1-bench`` runs
       ``signoff extract`` on the other cells first, ``dowse.simulation.loopbench`` takes each
       cell named by ``--cell`` from the view of the netlist that signoff hands it, refuses a mix
       of views, and prints the view of each cell.
     - ``tests/test_loopbench.py``: ``test_extracted_view_refuses_schematic_netlist`` fails a run
       whose extracted view would include a schematic netlist, with
       ``test_schematic_view_refuses_extracted_netlist``,
       ``test_netlist_of_mixed_views_refused`` and ``test_views_run_as_signoff_runs_them``. The
       rerun of ``make a1-bench`` prints cells_extracted=5 at every corner, with T1 49.1 to 57.8
       degrees, and 50.9 to 58.4 after the repair of DR-35 (the A1 page).
   * - DR-34
     - A faster A2 cannot hold T1: its fold and mirror poles near 10 to 13 MHz lag it near T1's
       crossover, and A2 at 3.4 to 3.9 uA gave T1 34.0 degrees. The capacitor on s2 sets T1, and
       30 pF of cmim would break the area row.
     - high
     - The capacitor on s2 is lv PMOS gate capacitance to VDD behind a poly resistor: 3.5 kOhm
       of rppd into ten 40/8 um devices, 3,200 um2 of gate, sized by ``dowse a2`` for 33 pF at
       the DC level of the worst corner. A2's cascodes at L = 0.5 um, its load mirror at
       L = 1.5 um and Cc at 25 fF.
     - ``make a1-bench`` with every cell extracted: T1 49.1 degrees or more at five corners and
       three levels, one crossing each, and 50.9 or more after the repair of DR-35. ``make a2-bench``: A2's margin 47.2 degrees or more, the
       RC's capacitance and gate current over the swing (bench rc), held against ``dowse a2``
       (``doc/a2/compare_*.txt``). capmult_rc is 4,102 um2 (``signoff run``). The working runs
       of resistor and device count are on the A2 page.
   * - DR-35
     - With A1's tail and the follower current fixed, gm1 falls 25% and A1's fu 31% from tt to
       fast_hot, and Rc on a fixed diode lets the zero's ratio to the follower pole rise from 4.2
       to 4.9. T2 fell to 44.1 degrees at fast_hot and the error of H at 100 kHz rose to 5.91
       degrees at fast_hot_low.
     - medium
     - Rc's diode takes 1.4 times its current from vbp less 0.4 times as a PTAT current, so Rc
       follows gm1, and 0.5 uA of the pair's 1.8 uA comes from a weak-inversion PTAT core with
       the sinks taking the same share (the A1 page, Repair at the corners).
     - ``make a1-bench`` with every cell extracted: T2 49.2 degrees or more, T1 50.9 or more and
       the error of H at the DC level 4.34 degrees at most at the five corners and three levels.
       ``dowse amplifiers`` weighs the choices (doc/a1/model.txt), and
       ``test_chosen_holds_the_ratio_within_a_tenth_of_tt`` and ``test_ratio_against_ngspice``
       hold the ratio within a tenth of tt in the model and in a second simulation (4.13 to 4.24).
   * - DR-36
     - 40 samples put the A2 term's sigma a quarter low: 2.08 and 4.01 nS over samples 1 to 40,
       2.58 and 4.75 nS over 120.
     - medium
     - A sigma that a sizing relies on comes from 120 samples.
     - ``make a2-bench`` runs bench a2term over 120 samples at tt and slow_cold, on the
       schematic and after extraction (``doc/a2/terms_*.txt``): 2.72 and 4.88 nS after
       extraction, with the count outside -100 to -80 degrees at 100 Hz (1 and 3 of 120), in
       the pending rows a2_term and phase_yield.
   * - DR-37
     - With IP driven at 10 kHz and 200 mV peak and the core ideal, the row current's THD was
       1.13% at slow_cold and 0.81% at fast_hot_low, against the thd row's 1%, because the top
       of g, set by A1's output node a less MBN's VGS, left a follow error of 4.2 mV at the top
       of the swing; the 5 mV range test called the swing covered.
     - high
     - MBN sits in an isolated p-well with its bulk on y, and A1's cell benches carry a THD case.
       The input range is read where the follow error leaves its tangent at the DC level by
       0.5 mV.
     - Bench a1thd at five corners in both views (``make a1-bench``): 0.61% at most after
       extraction, 0.28% at slow_cold, held to 0.7% by the comparison
       (``dowse.cells.a1thd``), with the order-weighted THD of vc as a second estimate
       (``tests/test_a1thd.py``). The top of g at slow_cold is 1.024 V. The 0.5 mV range misses
       at the top at slow_cold and the bottom at fast_hot_low (pending row a1_input_range).
   * - DR-38
     - A PTAT tail alone broke slow_cold (the fold branches rose to 0.72 uA and the THD to
       1.58%), and sinks tracking a fully PTAT tail put A1 at 8.1 uA at 125 C.
     - high
     - Only 0.5 uA of the tail is PTAT, the sinks take the same share so the fold branches stay
       at 0.5 uA at tt, and the buffer runs at 1.7 uA to pay for the core.
     - ``make a1-bench``: A1 draws 7.62 uA at most (fast_hot, 1.32 V) against its 8 uA, and the
       THD at slow_cold is 0.28%. Bench a1start ramps the supply from 0 in 10 us at every corner
       and finds every node back at its operating point with none at a rail; a deliberate test
       bug without the start-up's pull-down leaves the core off at slow_cold
       (``tests/test_a1start.py``).
   * - DR-39
     - 3,000 um2 of lv PMOS gate draws about 0.26 uA at the DC level and 0.6 uA at the bottom of
       the swing at fast_hot, and its slope over the swing moved the A2 term at 100 Hz from
       0.245 to 0.736 nS at fast_hot.
     - medium
     - The gate current over the swing and the term at the hot corners are figures of the RC,
       and the capacitor takes no more gate than T1 needs.
     - Bench rc prints the gate current at three levels and bench a2 prints it apart from A2's
       supply, at five corners (``make a2-bench``): 0.29 uA at the DC level and 0.65 uA at the
       bottom at fast_hot, and the A2 term 0.85 nS at fast_hot in bench a2term. The budget has
       no share for the gate current (pending row dowse:sizing:rc_gate), and the tables carry
       no gate current, so the model misses the term there (dowse:predict:a2_term).
   * - DR-40
     - The gate capacitance reaches the RC through the channel's resistance, which the kit's
       quasi-static models leave out: 17% of the capacitance at 3 MHz is lost with L = 16 um
       and a third with L = 32 um.
     - medium
     - The capacitor's fingers have L of 8 um or less, and the model adds a twelfth of the
       channels' resistance in series.
     - ``dowse a2`` refuses fingers longer than 8 um (``test_capacitor_fingers_at_most_8um``).
       ``test_channel_resistance_against_a_chain`` holds the model's channel resistance
       against an ngspice chain of four segments, and ``test_gate_capacitance_against_ngspice``
       the capacitance against one device at the top of the swing at slow_cold.

Findings of later work
----------------------

These findings came up while A2 and A1 were built and were worked through kit decks. The third
round of the plan's review has since taken A2-1 up as DR-20 of the table above. A2-2 and A2-3
came up in the A2 repair, A1-1 in the A1 repair, and C-1 in a first study of the core's
boosters.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - A2-1
     - DR-4 and DR-18 take the A2 term as m·gm1/\|A2|, which holds for an A2 with a voltage
       output: a controlled source of 63 dB on s2 gave 68.6 nS at IP at tt and 100 Hz
       (``doc/review/a2_term_output.sp``). With the plan's common-source NMOS output, s2 is fed
       by a current, and the M2 row follows g as M1 does, so the error on s2 is set by the
       current that MO must carry, not by v(vc). The same loop gain with a transconductance
       output gave 0.00 nS and a Ceq error of -0.05%. With A2 as drawn the term is 0.026 nS at
       tt against 8.6 nS from m·gm1/\|A2| (``make a2-bench``).
     - medium
     - The term is taken as (gds(MO) - jω·m·C)/(1 + T), with T A2's loop gain with the M2 row.
       It asks for about 64 dB and not 102 dB, and above A2's dominant pole it is a phase
       error at 100 kHz of about atan(0.9·f/fu(A2)). The 102 dB of DR-18 stays open in the
       pending list until the plan takes up this finding. The plan's review record has since
       taken it up as DR-20, where A2 is asked for about 64 dB.
     - ``benches/a2_term.sp`` at the five corners (``make a2-bench``, A2 page) and
       ``tests/test_a2.py``. The model misses the simulated term by more than a factor of two.
       It leaves out A2's common-mode gain, which gives the simulated term either sign. Both
       misses are listed.
   * - A2-2
     - The first a2term bench subtracted two copies of the follower row, one with A2 on s2 and
       one with s2 on an ideal copy of vc. Over mismatch each copy draws its own sample, so the
       difference held the two rows' mismatch too: with A2 ideal in both copies the "term" had a
       sigma of 7.8 nS at tt over 40 samples.
     - medium
     - The bench runs one copy twice, with s2 left to A2 and then switched onto the ideal copy
       of vc, so that both runs share one mismatch sample.
     - ``benches/a2_term.sp`` and the term's spread in ``make a2-bench`` (the A2 page), held
       against a second estimate from 2 mV on one device of each matched pair, scaled to its
       Pelgrom sigma (``dowse a2cases``: 2.6 nS at tt and 4.2 nS at slow_cold against 2.72 and
       4.88 nS over 120 samples).
   * - A2-3
     - With NMOS boosters of 0.56/16 um, A2 crossed unity once on the schematic, but three times
       after extraction at tt, fast_hot and slow_hot, near 8 MHz and with the least margin past
       -80 degrees. Wiring of the extracted size added to the schematic node by node located it
       at the NMOS boosters' outputs. The boosters' gate capacitance on the fold node put the
       cascode's source pole near their own unity-gain frequency.
     - high
     - NMOS boosters of 0.28/8 um with 10 fF of cmim on each output.
     - A2's cell bench reads every crossing at the five corners and three levels, on the
       schematic and after extraction (``make a2-bench``): one crossing each, 47.2 degrees or
       more after extraction with the A2 and RC of DR-34.
   * - A1-1
     - The plan's share of the M2 row in T1, m·TA2/(1 + TA2), leaves out the current that the
       series RC on s2 takes above A2's bandwidth. With that share ``dowse amplifiers`` gave T1
       12.1 to 18.2 degrees after extraction, against 35.3 to 44.2 in A1's loop bench, with the
       earlier RC of 10 pF of cmim and 9 kOhm.
     - medium
     - The model takes the share as m - g_row·(m - Y/(sC))/((g_row + Y)·(1 + TA2)), with Y the
       RC, MO's drain and the node's capacitance on s2. It reduces to the plan's term with
       nothing on s2. With the RC of DR-34 it gives T1 49.0 to 53.8 degrees, and the plan's
       share 0.2 to 12.3 (doc/a1/model.txt).
     - ``test_row_share_is_the_plans_with_nothing_on_s2``, ``test_row_share_by_hand_with_the_rc``
       and ``test_row_share_held_by_a_strong_a2``. The model holds T1 within 5 degrees of the
       bench with every cell extracted (``make a1-bench``, doc/a1/compare_extracted.txt).
   * - C-1
     - At 125 C the kit's lv PMOS drain junction, almost all of it the gate-edge part, is close
       to ohmic: 0.22 nS for a 2 um drain from 0.1 V to 1 V of reverse bias at ff, about 0.11 nS
       per um of drain width (0.094 at ss), and 2 pS or less at tt (``junction_fast_hot.sp`` in
       ``doc/review/sources``). A study of boosters for the PMOS sources measured 2.5 to 3.4 nS
       at IN at the hot corners, against the 1 nS the study held it to, and 7.4 to 12.5 nS at x,
       most of it that junction. An lv NMOS drain of 2.2 um at ff and 125 C gave 1.2 pS in one operating point.
     - high
     - None yet. No booster removes it, because it ties the output to the n-well. By the same
       rate M3's 20 um drain on IP would add about 2.2 nS at 125 C against its 1 nS share; that
       figure is an estimate from the rate, not a run. The regulated sources and M3 must keep
       their drain width on the output small, or the budget must carry the junction.
     - Not covered yet: the benches of the regulated sources and of node x, which come with the
       issues of the core.

Second review of the plan
-------------------------

A second review of the plan raised three cases, found by reading the plan and the
specification. They became DR-10 (the window at 1.08 V hot and cold), DR-11 (the kick row
passing with almost no margin) and DR-12 (ripple in the replica branch) of the table above, and
the plan was changed as those rows say. The follower part of DR-10 was run first, as below, and
the window code and the slice sweep of the design study now cover the rest of its row.

DR-10, follower part
~~~~~~~~~~~~~~~~~~~~

At 125 C the cascoded sinks put V_lo above 0.3 V, so the DC level of IP must be above 0.5 V to
leave room for the 200 mV swing. At ss, -40 C and 1.08 V the window must then reach 0.7 V,
which leaves 0.38 V below VDD for IX and M3 together, and only about 0.22 V for VGS3. The plan
gives 0.50 V of VGS for M1 there (VSB = 0.6 V, gm/ID 10.6). The case expects weak inversion to
recover roughly 0.2 V of that, and it finds that the PMOS input pairs of A1 and A2 would get only
0.30 V of VSG. Its suggested fix, a PMOS folding cascode for M3 from x to IP with a fixed gate bias, MR's
drain held at the level of x and complementary input pairs in A1 and A2, is now the plan's, as
the DR-10 row says.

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
would not fit. The headroom code of the design study now takes M3, IX and the input pairs from
the tables. It finds the first core 57.9 mV short and the changed core clear by 23.9 mV on the
flatness rule, so the case has left the pending list. The tran bench at the five corners is
still to come with the sizing stage.
