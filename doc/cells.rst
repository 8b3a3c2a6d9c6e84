Central cells
=============

The multiplier's two largest parts are drawn first, because their size and matching set the
floorplan of the whole block. Both are generated from ``designs/capmult_m9.toml``. The kit's
PCells are placed by ``dowse.layout.place`` inside KLayout, ``dowse.layout.route`` adds the
wiring and port labels with gdstk, and ``dowse.cells.followers`` writes the schematic that LVS holds
the layout to. The transistor sizes are still picked by hand in the design file's ``[hand]``
table, until the sizing stage writes them.

capmult_caps
------------

C and C' are each two 5 pF cmim units (57.735 um square, 1.5 fF/um2) in a 2 by 2 array, with C
on one diagonal and C' on the other, so a gradient in the MIM thickness moves both alike. The
bottom plates share one Metal5 plane on VSS, because the bottom plate carries the larger
parasitic to the substrate. The top plates are joined on TopMetal1 in the 6 um gaps between the
units. vc takes the lower and right gaps, and vr takes the left gap and crosses over vc on
TopMetal2 to reach its second unit.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - function
   * - vc
     - TopMetal1
     - top plate of C (M1's source node)
   * - vr
     - TopMetal1
     - top plate of C' (MR's source node)
   * - VSS
     - Metal5
     - bottom plates

capmult_followers
-----------------

M1, MR and the nine M2 units are one row of sg13_lv_nmos devices (W = 2 um, L = 2 um, one
finger each), with a shorted dummy at each end. The unit was 10/4 um in two fingers until A1
was sized. Its gates then held about 1.35 pF on g, which no buffer inside the supply row could
drive fast enough, so the unit shrank (see the A1 page). M1 sits in the middle and MR beside it,
and the M2 units fill the rest of the row. The M2 centroid therefore lies 1/9 of a unit pitch
from M1, because one of the eleven places goes to MR. Each unit's gate fingers are
joined by a poly bar under the row and reach the gate line g on Metal2. Sources and drains rise
on Metal1 to five Metal2 tracks above the row (s2, vc, vr, x, xr), each running the full
length of the row so the block's wiring can reach it from either end.

The row sits in an isolated p-well drawn with the kit's isolbox PCell, so the followers' bulk
can sit on its own port bw and follow vc, which removes their body effect. A p+ tap strip on bw
runs under the whole row inside the well, and the isolbox's n+ ring carries VDD. A p+ tap on
VSS runs under the well outside it.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - function
   * - g
     - Metal2
     - common gate line
   * - x
     - Metal2
     - drains of M1 and M2
   * - xr
     - Metal2
     - drain of MR, to the mirror input
   * - vc, s2, vr
     - Metal2
     - sources of M1, M2 and MR
   * - bw
     - Metal1
     - isolated p-well
   * - VDD
     - Metal1
     - isolbox ring (n-well and n buried layer)
   * - VSS
     - Metal1
     - substrate tap

Sign-off of the cells
---------------------

``signoff run signoff/capmult.toml --only drc,lvs,pex`` on the change that sized A1 passed DRC,
LVS and extraction for all three cells of the library. A1 has a page of its own.

.. list-table::
   :header-rows: 1

   * - cell
     - DRC
     - LVS
     - area
     - wiring capacitance
   * - capmult_caps
     - no violation
     - 4 devices and 3 ports match
     - 15,894 um2
     - 206.5 fF
   * - capmult_followers
     - no violation
     - 11 devices and 9 ports match
     - 755 um2
     - 50.7 fF
   * - capmult_a1
     - no violation
     - 37 devices and 6 ports match
     - 2,908 um2
     - 168.6 fF

The isolated well went through LVS as drawn. Magic's extraction puts the bulk of every follower
on the well's own node, separate from both the ring (VDD) and the substrate (VSS), and netgen
matches it to the schematic's bw port. The shorted dummies are dropped by the comparison. So the
isolated well stays, and the substrate bulk (``follower_well = "substrate"`` in the design
file) is kept only as the alternative the sizing stage will weigh. That variant drops the
isolbox and puts the inner tap on VSS. Built from a copy of the design file with that one line
changed, it also passed DRC and LVS in ``signoff run signoff/capmult.toml --only drc,lvs``, at
1,887 um2 with the earlier 10/4 um unit. It was not built again with the 2/2 um unit.

One thing the extraction leaves out. Magic gives no device for the kit's isolbox, so the
junctions of the well (bw to VDD over the well's area, and VDD to VSS under the n buried layer)
are missing from the extracted netlist, which carries only 9 fF of wiring between bw and VDD.
The kit models these junctions in its ``isolbox`` subcircuit. A1's and A2's benches carry the
follower row as its schematic or its extracted netlist, and neither has the well's junctions. The
benches of the whole block must add the kit's isolbox model beside the extracted cell, and the
item stands on the pending list under ``dowse:sizing:isolbox_junction``. With bw on vc the
junction from bw to VDD adds to C and not to C', so with it added the drawn cells already put
Ceq at IP above the row's 115 pF at slow_hot and slow_cold, on top of the wcs cmim's rise
(pending row ``capmult:spec:ceq_ip``).

Neither cell is judged against a row of the specification yet, because the rows belong to the
whole block.
