gm/ID tables
============

Every sizing decision in Dowse reads the kit's lv devices through tables swept in ngspice from
the kit's own PSP models. ``make tables`` (part of ``make``) runs ``dowse tables``, which
writes one file per device, process and temperature into ``build/tables/<version>/``. The
version is a digest of the kit's lv model files and of the sweep code, so a new kit or a
changed sweep gets a new folder, and older folders are removed.

Sweep
-----

Each file holds ten figures on one grid, indexed (L, VSB, VDS, VGS), as float32.

.. list-table::
   :header-rows: 1

   * - axis
     - points
   * - L
     - 0.13, 0.2, 0.35, 0.5, 1, 2, 4, 8 and 16 um
   * - VSB
     - 0, 0.15, 0.3, 0.45, 0.6, 0.8 and 1.0 V
   * - VDS
     - 0.05, 0.1, 0.15, 0.2, 0.3, 0.45, 0.6, 0.9, 1.2 and 1.32 V
   * - VGS
     - 0 to 1.32 V in 10 mV steps
   * - process, temperature
     - tt, ss and ff at -40, 27 and 125 C, sf and fs at -40 and 125 C

The figures are ID, gm, gds, gmb, cgg, cgs, cgd, cdd, vth and vdsat. Currents, conductances and
capacitances are per um of width. For the PMOS every voltage and current is a magnitude (VSG,
VSD, VBS and -ID), so both devices read the same way.

One deck per device and corner holds 63 instances (9 lengths by 7 bulk voltages) on a common
gate and drain, and steps VDS with ``alter`` around a DC sweep of the gate. The operating-point
values are saved from the PSP instance inside the kit's subcircuit. PSP's own cgg, cgs, cgd and
cdd are intrinsic only, so the overlap capacitances (cgsol, cgdol) and the drain junction (cjd)
are added when a table is written. Every instance is one finger of 2 um. The figures per um
depend somewhat on the finger width, mostly through the capacitances, because the drain area and
the edges do not scale with W. A scratch run that was not kept in the project put ID/W at a gm/ID
of 10 within about 7% for fingers of 1 to 5 um.

Note that the kit states its lv models for L up to 10 um. The 16 um row of the grid lies beyond
that, and we read it only as a trend.

Reading the tables
------------------

``dowse.devices.lookup.Lookup`` gives any figure at a device, process, temperature, L, VDS, VSB and
either VGS or gm/ID. It interpolates currents, conductances and capacitances in their logarithm
and voltages linearly, across VSB, VDS and VGS. Across L it uses a cubic spline in log L, because
the short-channel effects bend every figure between the coarse lengths of the grid. In a scratch
comparison with ngspice over VGS from 0.25 to 0.8 V at L = 0.7 um, a straight line in log L was
3.7% (pmos, ss, -40 C) to 6.4% (nmos, tt, 27 C) off in ID, and the spline 0.2% at most. The inverse
reads are the VGS for a given ID/W or gm/ID, on the falling side of the gm/ID curve, and the
width that carries a given current at a given gm/ID. A point outside the grid raises an error,
and so does a target that the table does not reach.

The test ``test_lookup_against_ngspice`` holds a lookup at L = 0.7 um, VGS = 0.455 V,
VDS = 0.37 V and VSB = 0.22 V, which lies between grid points on every axis, against a direct
ngspice operating point of the same 2 um finger. Errors in percent, from that test's comparison
at table version ihp-sg13g2-7c37a1f1d831:

.. list-table::
   :header-rows: 1

   * - device
     - corner
     - ID
     - gm
     - gds
     - gmb
     - vth
     - vdsat
     - cgg
   * - nmos
     - tt, 27 C
     - -0.14
     - -0.14
     - 0.97
     - 0.01
     - -0.04
     - 0.04
     - 0.01
   * - nmos
     - ss, -40 C
     - -0.61
     - -0.44
     - -0.36
     - -0.27
     - -0.02
     - 0.14
     - -0.17
   * - pmos
     - tt, 27 C
     - -0.71
     - -0.75
     - 1.64
     - -0.58
     - -0.04
     - 0.18
     - -0.25
   * - pmos
     - ss, -40 C
     - -1.01
     - -1.82
     - -0.50
     - -1.67
     - -0.05
     - 0.36
     - -0.20

Below 0.2 um the spline is not good enough. At L = 0.16 um, VGS = 0.3 V, VDS = 0.3 V and
VSB = 0.15 V (nmos, tt, 27 C) ID is 5.5% high and gm 5.9% high. This case stays in the tests as
an expected failure and on the pending list as ``dowse:tables:short_length``. Until it is
mended, a length below 0.35 um should be taken from the grid points.

Mismatch
--------

The kit's mismatch models draw a threshold shift and a mobility factor for every instance,
scaled by 1/sqrt(WL). ``dowse tables`` fits the Pelgrom coefficients from a Monte Carlo of four
pairs of equal devices (1/1, 4/0.5, 2/2 and 4/4 um) at tt and 27 C, VGS = 0.8 V and VDS = 0.6 V,
200 samples with seed 11. The threshold spread is the difference of the PSP vth of the two
devices, and dbeta/beta is the current difference with the threshold part removed,
dI/I + (gm/ID) dVth. Both coefficients are per device, so a pair spreads by sqrt(2) times
A/sqrt(WL). They are written to ``pelgrom.json`` beside the tables.

.. list-table:: Fitted coefficients, table version ihp-sg13g2-7c37a1f1d831
   :header-rows: 1

   * - device
     - AVT (mV um)
     - Abeta (% um)
     - sigma dVth of the pairs (mV)
   * - sg13_lv_nmos
     - 3.78
     - 0.69
     - 5.14, 4.05, 2.70, 1.37
   * - sg13_lv_pmos
     - 2.13
     - 0.57
     - 2.90, 2.28, 1.52, 0.77

The kit's own threshold coefficients are 3.9 mV um (nmos) and 2.2 mV um (pmos), so the fit sits
3% below them, which is about the noise of 200 samples. The test
``test_fit_against_a_direct_monte_carlo`` runs another 200 pairs of 3/0.7 um with seed 5, a size
and seed that the fit did not use, and holds the measured spreads to the fit within 15% (vth)
and 25% (beta). In the run made for this page the measured spreads were 0.97 (vth) and 0.92
(beta) of the fitted ones for both devices.

Plots
-----

The plots are written by ``doc/tables/plot.py`` (``make tables-doc``) from the tables above.

.. image:: tables/gmid_corners.png

At a given gm/ID the current density moves mostly with temperature and hardly with the process,
because the threshold drops out of gm/ID against ID/W.

.. image:: tables/gmid_lengths.png

.. image:: tables/self_gain.png

The PMOS self-gain grows with L far beyond the NMOS one, to more than 1,000 at 8 um. This is the
fault in the PMOS output conductance that the design review records as DR-13, and the sizing
code budgets a PMOS gds at the greater of its own and the NMOS value at the same L and gm/ID.

Time and size
-------------

A sweep of all 26 tables and the mismatch fit, from an empty folder, with ``make tables`` pinned
to two cores (``taskset -c 0,1``), took 37.6 s of wall time. The 26 sweeps took 30.3 s of it
and 56.6 s of ngspice CPU time for 2.18 million points, about 26 s per million points. The
tables take 87.3 MB on disk. Both are recorded in ``index.json`` beside the tables.
