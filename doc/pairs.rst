Differential pairs
==================

mouldkit draws two differential pairs from the kit's one-finger MOS PCells:
an interdigitated pair in one row and a common-centroid pair in a 2 x N array.
Both take the device (lv_nmos, lv_pmos, hv_nmos, hv_pmos), the unit W and L,
and their pattern. Each returns its gdstk cell, its labelled pins, a SPICE
subcircuit written from the parameters, and its matched groups.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - d1, g1
     - Metal2
     - drain and gate of half A
   * - d2, g2
     - Metal2
     - drain and gate of half B
   * - s
     - Metal2
     - common source of both halves (``sources="common"``, the default)
   * - s1, s2
     - Metal2
     - source of half A and source of half B, in place of s
       (``sources="split"``)
   * - b
     - Metal1
     - body: the tap rows and the ring around the pair (substrate ring for
       NMOS, well ring for PMOS), and every dummy terminal
   * - sub
     - Metal1
     - PMOS pairs only: the substrate ring around the well ring

The subcircuit is ``.subckt NAME d1 d2 g1 g2 s b`` (``... s b sub`` for a
PMOS pair), or ``.subckt NAME d1 d2 g1 g2 s1 s2 b`` for a split pair, with
one kit instance per unit (``ng=1``) and no ``m=``. Dummies have drain, gate
and source on b.

Structure
---------

Every unit is its own PCell instance. Instances are spaced by their outline
(NWell or thick oxide included) and by the Activ space of 0.21 um, so no two
instances overlap and no diffusion is shared. Units in the right half of a
row are mirrored, so each half has as many units with the source on the left
as on the right.

- Interdigitated: the pattern must be mirror-symmetric, with equal A and B
  counts (ABBA, ABBAABBA). At least one dummy sits at each end.
- Common centroid: two rows of equal length. Both halves must have the same
  centroid, each row must hold as many A as B units, and the array must have
  a mirror or point symmetry that maps A onto A (ABBA over BAAB, AB over BA).
  AABB over AABB and ABBA over ABAB are refused. A ring of dummies surrounds
  the array: one dummy at each row end and a full dummy row above and below.

Each gate gets a poly head with one contact beyond the Activ. Gate, source and
drain rise on Metal1 verticals into a channel of Metal2 buses, in the order
g1, d1, s, d2, g2, so each half's buses have mirrored neighbours. Every
vertical crosses the whole bus stack, whichever bus it lands on, so both
halves see the same crossings. The common-centroid pair has two such sets
in one channel between its rows, mirrored about the channel's middle, and
joins the copies of each net on Metal3 beyond the right end. The dummies are
tied at their gate heads to Metal1 rails at both row ends, which run into
the tap rows.

The finished pair is enclosed by its guard rings, as the guard rings note
describes, and Metal1 bridges at each tap row join the body ring to the end
rails.

The router needs L of at least 0.40 um, because three Metal1 verticals pass
over each unit, and W of at least 0.5 um.

Split sources
-------------

Some matched pairs have a source net for each half, such as the
comparator's latch PMOS (xp5, xp6) and its neutralisation MOS capacitors
(xn3, xn4). Both generators draw these with ``sources="split"``. Half A
then has its source on s1 and half B on s2, and the matched group names s1
and s2 as the sources of roles A and B. The bus channel holds
g1, d1, s1, s2, d2, g2 from the row up, so the halves still have mirrored
neighbours, and the common-centroid pair has this order in each bus set
and six Metal3 joins beyond the right rail. The default name gains a
``_split`` part (pair_id_lv_pmos_w1p25_l0p4_abbaabba_d1_split), so a split
pair never takes the name of a common one. With the default
``sources="common"`` every pair is drawn, named and netlisted as before.

Test cells
----------

The test cells are built by ``python -m mouldkit.build`` and signed off by
``signoff run signoff/primitives.toml`` with drc, lvs and pex on each.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - W / L (um)
     - Pattern
     - Gate per side (um2)
     - Area (um2)
   * - pair_id_pmos_lv
     - lv_pmos
     - 1.25 / 0.5
     - ABBAABBA, one dummy at each end
     - 2.5
     - 230.13
   * - pair_id_nmos_lv
     - lv_nmos
     - 1.0 / 0.5
     - ABBA, one dummy at each end
     - 1.0
     - 77.112
   * - pair_cc_nmos_lv
     - lv_nmos
     - 1.0 / 0.5
     - ABBA over BAAB
     - 2.0
     - 232.57
   * - pair_cc_pmos_lv
     - lv_pmos
     - 1.25 / 0.5
     - ABBA over BAAB
     - 2.5
     - 399.08
   * - pair_id_nmos_hv
     - hv_nmos
     - 1.0 / 0.5
     - ABBA, two dummies at each end
     - 1.0
     - 129.62
   * - pair_cc_pmos_hv
     - hv_pmos
     - 1.0 / 0.5
     - AB over BA
     - 1.0
     - 395.04

pair_id_pmos_lv is sized like the comparator input pair of the plan. Areas
are the ``CELL.area_um2`` figures of ``make test`` on 2026-12-25, rings
included. The datasheet row of every
pair is its offset sigma, derived and tabled in the pair offset note.

Layouts
-------

The pictures were rendered by ``make pictures`` on 2026-12-25 from the
layouts of ``make build``, with the kit's layer colours and every level of
hierarchy, so the kit's device cells show with the cell. Each unit is a
GatPoly gate (red) over Activ (green) with its poly head above it. The
Metal1 verticals (blue) rise into the Metal2 buses (grey), and the copies
of each net of a common-centroid pair are joined on Metal3 (red) beyond
the right end. The rings are Activ under Metal1 with a row of contacts
(cyan), and a PMOS pair lies in the NWell (dark green hatch) of its well
ring.

.. figure:: pictures/pair_id_pmos_lv.png

   pair_id_pmos_lv: interdigitated lv_pmos pair, units of 1.25 x 0.5 um,
   ABBAABBA with one dummy at each end, in a well ring inside a substrate
   ring.

.. figure:: pictures/pair_id_nmos_lv.png

   pair_id_nmos_lv: interdigitated lv_nmos pair, units of 1.0 x 0.5 um,
   ABBA with one dummy at each end, in a substrate ring.

.. figure:: pictures/pair_cc_nmos_lv.png

   pair_cc_nmos_lv: common-centroid lv_nmos pair, units of 1.0 x 0.5 um,
   ABBA over BAAB inside a ring of dummies, in a substrate ring.

.. figure:: pictures/pair_cc_pmos_lv.png

   pair_cc_pmos_lv: common-centroid lv_pmos pair, units of 1.25 x 0.5 um,
   ABBA over BAAB inside a ring of dummies, in a well ring inside a
   substrate ring.

.. figure:: pictures/pair_id_nmos_hv.png

   pair_id_nmos_hv: interdigitated hv_nmos pair, units of 1.0 x 0.5 um,
   ABBA with two dummies at each end, in a substrate ring.

.. figure:: pictures/pair_cc_pmos_hv.png

   pair_cc_pmos_hv: common-centroid hv_pmos pair, units of 1.0 x 0.5 um,
   AB over BA inside a ring of dummies, in a well ring inside a substrate
   ring.

Wiring balance
--------------

``tests/test_pair_wiring.py`` reads the netlists that signoff extracts and
holds the total wiring capacitance of d1 against d2, and of g1 against g2,
within 10 %. The gates are within 7 % on every test cell. The drains of
pair_id_nmos_lv are about 20 % apart and are a listed miss of that test,
because ABBA with one dummy places both B drains face to face and each A
drain beside a B source. The difference is below 1 fF.

Planning the PCells
-------------------

The pitch and the tap lengths follow from W, L and the device table in
``mouldkit/tech.py``, so ``mouldkit.build`` collects every PCell of the
build and makes them in one ``klayout -zz -r`` run. The generator then
checks that the kit drew the Activ and outline widths it assumed, and stops
with an error otherwise.

Each klayout run is given a temporary folder of its own (TMPDIR inside the
PCell cache). The kit's PCell library writes preprocessed copies of its
modules under fixed names such as ``/tmp/bondpad_code_pre.py`` and deletes
them after loading, so klayout runs that start together remove each
other's files and come up without SG13_dev. In ``taskset -c 0,1 bash
.ci/run`` on a clean clone of 6fe86a7 (2026-12-25) one unit test failed this
way while klayout runs of another process were going on. A probe then
started ``klayout -zz -r`` on a script that only asks for SG13_dev, 24 times
in three rounds of 8 with the shared temporary folder, and 2 of the 24 came
up without the library. The same three rounds of ``PcellCache.make``, each
with a fresh cache and so its own folder, made all 24 cells. Neither probe
script is committed. The race cannot be forced, so the unit test checks
only that every run gets a folder of its own.
