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

Bare ring
---------

``rings.guard_ring(kind, width, height)`` draws one ring of either kind
around an empty hole of width x height um, with its lower left corner at
the origin, and returns it as a cell of its own that ``build.write`` can
write. The options are those of ``draw`` (contact rows) and the cell's name
and net. The net is sub for a substrate ring and well for a well ring
unless another is given.

- The pin is the net, labelled on Metal1 at the middle of the left side.
- The subcircuit is ``.subckt NAME NET`` with no instance in it, so the
  ring is a port and nothing else.
- The one matched group is named ring and has the kind ring, no device,
  the role ring with its tap on the net, the ring's own kind as its ring
  list, and the hole. The hole is the box after it is snapped outwards to
  the 5 nm grid, and it is what the layout-rule script must find inside a
  closed tap ring.

A bare ring is not signed off. ``signoff run`` on a configuration of two
bare rings of 4 x 3 um (2026-12-25) passed DRC and extraction, but its LVS
failed both with "the schematic holds no device". The two ring test cells
below are drawn by ``pairs.single`` with one device inside the ring instead.
The default name of a bare ring carries its kind, hole and contact rows
(``guard_ring_substrate_w2_h1p25_c2``), so it never takes the name of a test
cell.

The layout-rule script judges a bare ring for closure, as the Layout-rule
script section describes.

Matched groups
--------------

``python -m mouldkit.build`` writes ``build/groups/CELL.json`` beside each
GDS, from the generator's parameters. Each group has a name, a kind, the
nets of each role and the ring kinds that must close around it, innermost
first. The pair's role nets are A (d1, g1, s), B (d2, g2, s) and dummy
(b, b, b). The file also lists the gate centre of every unit the generator
drew for each role, a mirror's ratios and the cell's pins. The script reads
only the number of units of each role, never their positions or the pins.
The format of the file is tabled in the library API page, under Group files.

A bare guard ring (``mouldkit.rings.guard_ring``) is a group of its own, of
kind ring. Its one role, ring, names the ring's net as its terminal tap, and
its hole is the box that the ring must enclose, the inner edge of the tap
diffusion.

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
   * - units
     - every role (A, B, dummy) holds as many devices as the group file
       lists units for it, and A holds as many as B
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
       row the first and last rows are dummies throughout and hold a device
       in every column that any row uses. The devices of every row sit on
       the group's pitch within one grid step with no empty position
       between them, and the two ends of each row hold equal numbers of
       dummies.
   * - substrate ring, well ring
     - the group's Activ lies in a hole of the merged tap diffusion (p+
       outside NWell, or n+ inside NWell), the ring also holds every ring
       inside it, and for a well ring one NWell covers the group's Activ

The rows are the devices whose gate centres lie within one grid step in y,
and the pitch is the spacing that most neighbours in the rows share (the
smaller one on a tie). A failure of the ends check names each unit or empty
position by its gate centre in um and its row, counted from the bottom.

A second kind, the guarded device, is a single transistor with role M, and
only its devices, their count against the group file and its rings are
judged. A bare ring gets a tap line and one
line for each ring kind it names.

.. list-table::
   :header-rows: 1

   * - Check
     - Passes when
   * - tap
     - the ring's net is in the layout and drawn as one piece
   * - substrate ring, well ring
     - a hole of the merged tap diffusion holds the group's hole box and
       every ring listed inside it, that tap is on the ring's net, and for a
       well ring one NWell under the tap also covers the hole box

A bare ring that names more than one ring kind has one net, which every ring
must carry. A group without a hole fails its tap line.

A missing or unreadable GDS or group file, a cell name that does not match,
a group file that lists no matched group, a group without its ring list or
its unit counts, an unknown ring or group kind, or a group whose devices are
not found is a failure. The line of an empty group list names the cell
("the group file of CELL lists no matched group").

The script cannot see everything that matters to a matched group. It does
not check a ring's width, nor which supply a ring is tied to, which LVS
judges. Only a bare ring must have its tap on its net, which fails a bare
ring without contacts. It knows nothing of currents or wiring
parasitics (the wiring balance test in the differential pairs note covers
the drains and gates), and it checks no distance between a ring and the
devices. The kit's LU.b rule and the wide-line spacing rules are measured
apart from the groups, as described under Rule measurements. Capacitor
groups (MIM units) are judged only once the capacitor array exists.

Tests
-----

``tests/test_rules.py`` builds the 13 test cells once, damages copies of
them with gdstk and runs the script on each copy. The cases are these.

- A centroid moved by one grid step (passes) and by 0.006 and 0.010 um
  (fail) in x and in y, and a unit moved against the symmetry by the same
  steps.
- One A and one B unit trading places in a row and in an array.
- Two B units of pair_id_pmos_lv removed one each side of its centroid, with
  the group file left as it is and with the group file edited to match, and
  one unit too few in the group file's list of A or dummy units.
- A dummy removed at either end of a row, at the end and inside the first
  and the last dummy rows of pair_cc_nmos_lv, the inner and the outer dummy
  at either end of pair_id_nmos_hv, and a whole dummy row removed.
- The last dummy of a row moved sideways by 0.005 um (passes) and 0.006 um
  (fails), and rows drawn in code with an empty position on either side,
  unequal end dummies in both orders, two devices on one position and a
  column that the outer rows lack.
- Each ring kind opened by a whole side or by a slit one grid step wide, a
  well ring whose NWell no longer covers the devices, rings listed in the
  wrong order, and a label missing.
- Bare substrate and well rings that are whole (pass), opened by each side,
  slit by one grid step, with a hole box one grid step past the ring's inner
  edge on each side, without a hole, without their label, with their label
  on a piece of metal apart from the ring or doubled there, without contacts,
  without NWell or with it cut inside the hole, and of the other kind.
- One A, B or dummy unit whose gate region is lengthened by Activ drawn
  under its gate head.
- A group file that lists no matched group, and missing or garbled GDS and
  group files.

The current mirror cases are listed in the current mirror note. ``tests/test_rings.py`` measures the drawn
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

The pictures of the two ring cells and of a bare ring were rendered by
``make pictures`` on 2026-12-25 from the layouts of ``make build``, with
the kit's layer colours. Each ring is Activ (green) under Metal1 (blue)
with its contacts (cyan), and the well ring lies in its NWell (dark green
hatch). The pairs inside their rings are shown in the differential pairs
note.

.. figure:: pictures/guard_ring_substrate.png

   guard_ring_substrate: one lv_nmos unit of 1.0 x 0.5 um in a substrate
   ring, which is the device's only body tie.

.. figure:: pictures/guard_ring_well.png

   guard_ring_well: one lv_pmos unit of 1.0 x 0.5 um in a well ring, which
   is the device's only body tie.

.. figure:: pictures/bare_ring_substrate.png

   bare_ring_substrate: ``rings.guard_ring("substrate", 4.0, 3.0)``, one
   contact row around an empty 4 x 3 um hole, drawn by the picture script.
   It is not a test cell and is not signed off.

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

Rule measurements
-----------------

Two of the kit's layout rules are measured by our own code, because the
kit's deck only flags a violation and gives no margin. ``python -m
mouldkit.rules.measures signoff/primitives.toml signoff/sar_adc.toml`` reads
the cells of each sign-off configuration and takes each layout from the
``[library]`` pattern, or from the cell's own ``[[cell]]`` entry where it
has one. It prints one line per layout and measure in the format of the
layout-rule script, with group "-", and a last line with the count of cells,
checks, failures and lines that do not apply. ``make rules`` runs it after
the layout-rule script, and the target fails if either of them fails.

A cell whose layout is ``""`` gets one line with N/A in place of PASS or
FAIL, "not applicable, because CONFIGURATION gives CELL no layout yet", and
so does a configuration that lists no cells, as ``signoff/sar_adc.toml``
does for now. These lines are counted apart and never as passed checks, and
a run in which no layout was measured fails. A missing or unreadable
configuration or layout, a layout without the cell as a top cell, a cell
with no layout path, a measure that gives no result and a crash are
failures.

The wide-line spacing rules are these.

.. list-table::
   :header-rows: 1

   * - Layer
     - Rule
     - Line wider than (um)
     - Parallel run over (um)
     - Space (um)
   * - Metal1
     - M1.e
     - 0.30
     - 1
     - 0.22
   * - Metal1
     - M1.f
     - 10
     - 10
     - 0.60
   * - Metal2 to Metal5
     - Mn.e
     - 0.39
     - 1
     - 0.24
   * - Metal2 to Metal5
     - Mn.f
     - 10
     - 10
     - 0.60
   * - TopMetal2
     - TM2.bR
     - 5
     - 50
     - 5.00

As in the kit's deck, the wide part of a layer is what is left after it is
shrunk and grown again by half the width, so a line exactly as wide as the
threshold has none. Every edge of the layer that faces a wide part within
10 um, with a parallel run at least one database unit over the threshold,
forms a pair with it in KLayout's separation check, and the pair's margin
is its Euclidean space less the rule's space. The other line may be narrow,
the wide part may lie on either side, and a notch within one polygon counts
too. Each layer's line gives the smallest margin and its place, or says that
no pair applies and why. A negative margin fails, and up to four spaces are
named with their places.

We run the separation check without shielding. With shielding, as in the
deck, the edge of a wide line lies on the metal that would shield it, so a
wide line hides a wide line facing it. The kit's ``run_drc.py`` with the
tables metal1 and metaln (KLayout 0.30.8, on 2026-12-25) flagged M1.e on a
test layout only for a wide Metal1 line 0.20 um from a narrow one, and
neither two 1 um Metal1 lines 0.20 um apart nor two 1 um Metal2 lines
0.22 um apart. ``signoff run --only drc`` on cells of those two pairs of
lines and a third 0.22 um apart (a probe configuration under build/, on
2026-12-25) passed all three, while our measurement failed the first two and
passed the third at a margin of 0. That is a fault of the sign-off command,
so it stands in signoff/pending as a 'tool:' row, and our measurement stands
in for the sign-off on these rules. The deck leaves inductor areas out of
TM2.bR, and we do not, since no cell holds an inductor.

LU.b requires every part of N+ Activ outside NWell (Activ under neither pSD
nor NWell) to lie within 20 um of a substrate tie, which we take as p+ Activ
under pSD outside NWell that overlaps a contact. We report the largest
Euclidean distance from a point of the N+ area to the nearest tie. Both
areas are cut into boxes, and a branch and bound search keeps the farthest
corner seen so far as its lower bound. The upper bound of a box is, for each
tie, the largest distance from its corners, and then the smallest of these
over the ties. The search splits the box of the largest upper bound, across
the direction in which its halves' bounds drop most, until every bound is
within 1e-5 um of the lower bound. Corners lie on a grid 1024 times finer
than the database unit, so every squared distance is an integer and the
comparison with 20 um is exact. A box that straddles the limit and can be
split no further fails as undecided. N+ outside NWell with no tie fails, a
polygon that is not Manhattan fails, and a layout without N+ outside NWell
passes with "no N+ Activ outside NWell".

Measured figures
~~~~~~~~~~~~~~~~

``make build && make rules`` on 2026-12-25 (06:25 UTC) printed ``rules
PASS: 13 cells, 83 checks, 0 failed`` and ``measures PASS: 13 cells, 91
checks, 0 failed, 1 not applicable``, the N/A line being that of
``signoff/sar_adc.toml``. No pair applies on Metal2, Metal3, Metal4 and TopMetal2
in any cell, nor on Metal1 and Metal5 where the table shows none.

.. list-table::
   :header-rows: 1

   * - Cell
     - Metal1 smallest margin (um)
     - Metal5 smallest margin (um)
     - LU.b largest distance (um)
   * - pair_id_pmos_lv
     - 0.22 (M1.e)
     - none
     - no N+ outside NWell
   * - pair_id_nmos_lv
     - 0.24 (M1.e)
     - none
     - 1.51
   * - pair_cc_nmos_lv
     - 0.22 (M1.e)
     - none
     - 3.42
   * - pair_cc_pmos_lv
     - 0.22 (M1.e)
     - none
     - no N+ outside NWell
   * - pair_id_nmos_hv
     - 0.64 (M1.e)
     - none
     - 1.85
   * - pair_cc_pmos_hv
     - 0.22 (M1.e)
     - none
     - no N+ outside NWell
   * - guard_ring_substrate
     - none
     - none
     - 1.17
   * - mirror_nmos_lv
     - 0.22 (M1.e)
     - none
     - 2.51
   * - mirror_pmos_hv
     - 0.22 (M1.e)
     - none
     - no N+ outside NWell
   * - mirror_pmos_lv_long
     - 0.22 (M1.e)
     - none
     - no N+ outside NWell
   * - guard_ring_well
     - none
     - none
     - no N+ outside NWell
   * - cap_array_small
     - none
     - 0.56 (Mn.e)
     - no N+ outside NWell
   * - cap_array_7bit
     - none
     - 0.56 (Mn.e)
     - no N+ outside NWell

The Metal4 planes of both arrays and the 0.4 um squares in their holes are
wider than 0.39 um, but no edge they face runs over 1 um, so Mn.e does not
apply. Nor does TM2.bR apply to the TopMetal2 shields, which face no edge
over a run of more than 50 um within 10 um.

``tests/test_rule_measures.py`` draws its layouts with gdstk. For every rule
it holds a space one database unit under the limit (fails) and at it
(passes), a line exactly as wide as the threshold and one unit wider, and a
run exactly at the threshold and one unit over, each with the wide line on
the left and on the right. Further cases are the smallest of several
margins in both orders, two wide lines facing each other, a notch, and a
case of three neighbours that matches a hand figure of 0.02 um. For LU.b
they are N+ 19.9 and 20.1 um straight out from a tie, N+ on a diagonal at
(14, 14) um (19.80 um, passes, though Manhattan distance would fail it) and
at (15, 15) um (21.21 um, fails, though Chebyshev distance would pass it),
N+ exactly 20 um away by the hand sum sqrt(12^2 + 16^2), a ridge between two
ties that matches a hand figure of 15 um and ridges half a database unit
either side of 20 um, the largest of two distances in both orders, no tie,
a tie without a contact, a polygon that is not Manhattan and an undecided
case. The search is also compared with a dense sample of random boxes, and
missing, garbled and truncated layouts and configurations must fail. Runs
of a configuration without cells, of one whose only cell has no layout yet,
and of both must fail with their N/A lines counted apart. The reader of the
report lines must refuse N/A lines counted as checks or left out of the
count, an N/A line in the layout-rule script's report, a PASS without a
judged line, a line it cannot parse and an empty report.
