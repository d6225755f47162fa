Guard rings and the layout-rule script
======================================

Every matched group in mouldkit sits inside closed tap rings. An NMOS pair is
placed in a substrate ring, and a PMOS pair in a well ring inside a substrate
ring. The rings are drawn directly in gdstk from the kit's layout rules, and
a script of our own reads each built GDS back and judges every matched group
from the drawn layers alone.

Rings
-----

``mouldkit.rings.draw`` draws a closed ring around a box (the ring's hole).
Each side is one Activ and Metal1 rectangle, and the sides overlap at the
corners, so both layers merge into one polygon with one hole.

.. list-table::
   :header-rows: 1

   * - Kind
     - Tap
     - Layers
     - Net in a pair
   * - substrate
     - p+ in the substrate
     - Activ, pSD (Activ grown by pSD.c1), Cont, Metal1
     - b around an NMOS pair, sub around a PMOS pair
   * - well
     - n+ in an NWell
     - Activ, Cont, Metal1, NWell grown by NW.e that also covers the whole hole
     - b

The options are the number of contact rows (default one) and the ring width.
The narrowest ring holds its contact rows with Cnt.a, Cnt.b and Cnt.c, which
gives 0.30 um for one row and 0.64 um for two. The horizontal sides carry
the contacts at the corners, and the vertical sides stop their contacts
Cnt.b short of them. ``enclose`` draws the rings around everything a cell
holds, innermost first, each 0.43 um clear of what it encloses. That
clearance is the largest of Act.b, NW.f, TGO.b, M1.e, pSD.c1 + pSD.d and
pSD.c1 + pSD.j1; the last one governs, because a thick-oxide NMOS gate must
keep 0.40 um from the ring's pSD. A well ring must be the innermost ring,
since a ring outside it would sit in its NWell, and a ring kind may appear
only once.

Each ring returns its Metal1 pin point (middle of the left side) and its
subcircuit terminal. In a pair the ring that taps the body is joined to the
end rails by Metal1 bridges at each tap row, so it stays on b. The outer
substrate ring of a PMOS pair is the new port sub, labelled on its Metal1,
and the PMOS subcircuits read ``.subckt NAME d1 d2 g1 g2 s b sub``. The
kit's PMOS model has no substrate terminal, so sub joins no device in the
schematic. LVS passes with sub as a port of the cell.

Matched groups
--------------

``python -m mouldkit.build`` writes ``build/groups/CELL.json`` beside each
GDS, from the generator's parameters. Each group has a name, a kind, the
nets of each role and the ring kinds that must close around it, innermost
first. The pair's role nets are A (d1, g1, s), B (d2, g2, s) and dummy
(b, b, b). The file also lists the generator's own unit positions and pins,
which the script never reads.

Layout-rule script
------------------

``make rules`` runs ``python -m mouldkit.rules build/gds build/groups`` on
every cell that the build left and is part of ``make test``. It reads the
GDS with the klayout Python module and extracts the devices and nets with
``klayout.db.LayoutToNetlist``. A gate is GatPoly over Activ, pSD marks
PMOS, and the nets are joined through Cont, Metal1 to TopMetal2 and their
vias and named by the top cell's labels. For each group it prints one line
per check, and a last line with the count of cells, checks and failures.

.. list-table::
   :header-rows: 1

   * - Check
     - Passes when
   * - devices
     - every device whose gate is on a role's gate net has its source and
       drain on that role's nets, A and B are not empty, every role net is
       drawn as one piece, and the group holds one polarity
   * - sizes
     - every A, B and dummy device has the same W and L as the extractor
       reads them, to the 1 nm database unit
   * - centroid
     - the mean gate centres of A and B agree within one 5 nm grid step in
       x and in y
   * - symmetry
     - a mirror about the group's centre line in x or y, or a point
       reflection about its centre, maps every A gate onto an A gate and
       every B gate onto a B gate within one grid step (a mapping that
       leaves every gate in its place, such as the mirror along a single
       row, does not count)
   * - ends
     - both ends of every row are dummies, and in an array of more than one
       row the first and last rows are dummies throughout
   * - substrate ring, well ring
     - the group's Activ lies in a hole of the merged tap diffusion (p+
       outside NWell, or n+ inside NWell), the ring also holds every ring
       inside it, and for a well ring one NWell covers the group's Activ

A second kind, the guarded device, is a single transistor with role M, and
only its devices and rings are judged. A missing or unreadable GDS or group
file, a cell name that does not match, a group without its ring list, an
unknown ring or group kind, or a group whose devices are not found is a
failure. A cell whose group list is empty gives one passing line, "no
matched group".

The script cannot see everything that matters to a matched group. It does
not check that a ring has contacts or a given width, nor which supply a ring
is tied to, which LVS judges. It knows nothing of currents or wiring
parasitics (the wiring balance test in the differential pairs note covers
the drains and gates), and it checks no distance between a ring and the
devices. The kit's LU.b rule and the wide-line spacing rules are not
measured yet and stay listed in ``signoff/pending``. Capacitor groups (MIM
units) are judged only once the capacitor array exists.

Tests
-----

``tests/test_rules.py`` builds the eight cells once, damages copies of them
with gdstk and runs the script on each copy. The cases are a centroid moved
by one grid step (passes) and by 0.006 and 0.010 um (fail) in x and in y, a
unit moved against the symmetry by the same steps, one A and one B unit
trading places in a row and in an array, a dummy removed at either end and
a whole dummy row removed, each ring kind opened by a whole side or by a
slit one grid step wide, a well ring whose NWell no longer covers the
devices, rings listed in the wrong order, a label missing, one A, B or
dummy unit whose gate region is lengthened by Activ drawn under its gate
head, and missing or garbled GDS and group files. ``tests/test_rings.py`` measures the drawn
rings against the rules they are built from (enclosures, contact sizes and
spaces, clearance, one hole per ring) and holds the ring plans and the
Metal1 bridges of the pairs.

Test cells
----------

The bare rings are signed off as two test cells with one device each,
because ``signoff`` refuses an LVS schematic that holds no device. The ring
is that device's only body tie.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device, W / L (um)
     - Rings (inside out)
     - Area (um2)
   * - guard_ring_substrate
     - lv_nmos, 1.0 / 0.5
     - substrate
     - 14.28
   * - guard_ring_well
     - lv_pmos, 1.0 / 0.5
     - well
     - 19.859
   * - pair_id_pmos_lv
     - lv_pmos, 1.25 / 0.5
     - well, substrate
     - 230.13
   * - pair_id_nmos_lv
     - lv_nmos, 1.0 / 0.5
     - substrate
     - 77.112
   * - pair_cc_nmos_lv
     - lv_nmos, 1.0 / 0.5
     - substrate
     - 232.57
   * - pair_cc_pmos_lv
     - lv_pmos, 1.25 / 0.5
     - well, substrate
     - 399.08
   * - pair_id_nmos_hv
     - hv_nmos, 1.0 / 0.5
     - substrate
     - 129.62
   * - pair_cc_pmos_hv
     - hv_pmos, 1.0 / 0.5
     - well, substrate
     - 395.04

The areas are the ``CELL.area_um2`` figures of ``make test`` on 2026-12-25,
in which ``signoff run signoff/primitives.toml`` ended SIGNOFF PASS with
drc, lvs and pex passing on all eight cells. ``make rules`` in the same run
printed ``rules PASS: 8 cells, 43 checks, 0 failed``, with centroid
differences of 0.0000 um on every pair.

Planted fault
-------------

The fault guard_ring_opened (``tests/faults/guard_ring_opened.patch``)
leaves out the right side of every substrate ring. On a copy with the patch
applied and rebuilt, ``signoff run signoff/primitives.toml --only
drc,lvs,pex`` passed drc, lvs and pex on all eight cells on 2026-12-25,
because the open ring is still one connected tap. ``make rules`` on the same
copy failed the substrate ring of all seven cells that have one, with
"not inside a closed substrate ring", and printed
``rules FAIL: 8 cells, 43 checks, 7 failed``. The ``[[fault]]`` entry in
``signoff/primitives.toml`` has signoff plant the patch, rebuild and expect
that text from ``make rules``.
