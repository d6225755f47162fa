Unit-capacitor arrays
=====================

``mouldkit.caps.array`` draws an array of the kit's cap_cmim units (2 x 2 um
for the ADC) on a 4 um pitch. The units of each group share one bottom-plate
net, and every unit of the array shares one top plate. The groups are placed
in common centroid inside one ring of dummy units, the top plates are joined
by a TopMetal1 mesh under a grounded TopMetal2 shield, and the bottom-plate
tracks run under a grounded Metal4 plane. The array sits inside a substrate
ring. It returns its gdstk cell, its pins, a SPICE subcircuit written from
its parameters and its matched groups.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - top
     - TopMetal1
     - the top plate of every unit, at the end of the walled exit on the right
   * - one per group (c0, c1 ... for ``caps.binary``)
     - Metal2
     - the group's bottom plates, at the lower end of its bus left of the array
   * - shield
     - TopMetal1
     - both plates of the dummies, the spares' bottom plates, the walls, the
       TopMetal2 shield and the Metal4 plane
   * - sub
     - Metal1
     - the substrate ring

The subcircuit is ``.subckt NAME top GROUPS... shield sub`` with one
``cap_cmim w=2u l=2u`` instance per unit, the top plate first, and no
``m=``. ``caps.binary(n)`` gives the groups c0 to cn of 1, 1, 2 ...
2^(n-1) units, c0 being the fixed unit of a binary DAC.

Placement
---------

The core has an odd number of rows and columns, so that it has a centre
position. ``caps.core_shape`` takes the shape with the fewest spare
positions within an aspect ratio of 2, and then the squarest. The positions
other than the centre form point-symmetric pairs about it, and
``caps.assign`` deals them out nearest first.

- The first group with an odd number of units takes the centre. A second
  odd group (the second single unit of a binary array) takes one half of the
  pair next to the centre, and the other half stays spare.
- The pairs left over take the outermost positions of the core as spares.
- Each remaining pair goes to the group furthest behind its share, so every
  group spreads over the array like the array itself, which also cancels
  much of a quadratic gradient.
- A row holds at most eight groups, because each group present in a row takes
  one of the eight tracks under its plates.

Every group of an even size, and the group on the centre, therefore has its
centroid exactly on the array's centre. The second single unit sits one pitch
from it. Spares have their top plate on top and their bottom plate on the
shield, which for the DAC is part of the attenuation capacitance.

Around the core, one ring of dummy units has both plates on the shield. Their
Metal5 plates are bridged along the ring, and TopVia1 at each bridge joins
them to the TopMetal1 band that covers the dummies' own plates and forms the
wall around the array. One dummy is an exception: the top-plate wire leaves
the array over it, at the middle of the right side, so its top plate is on
top. At a 4 um pitch the kit's TopMetal1 rules leave no path for a 1.64 um
wire past a dummy's own 1.64 um plate (TM1.a and TM1.b), and every MIM needs
its via (MIM.h).

Shield and wiring
-----------------

The top plates are joined by TopMetal1 lines of 1.64 um over every column and
every row of the core. A mesh gives every unit the same top-plate metal over
its plate margins. The first version of the generator joined columns by one
bar over the middle row, which gave that row's units more, and the single
unit at the centre of the 7-bit array read 0.027 of a unit high. The mesh
stops 1.64 um short of the band, so an edge unit sees less of it: 0.406 fF of
wiring to the top plate against 0.449 fF for a unit one or two positions
further in. That figure comes from a one-off probe on 2026-12-25, not
committed, which placed an edge group, a second-ring group and an inner group
in a 7 x 7 core and extracted it with ``signoff extract``.

TopMetal2 lines of 2 um cover every mesh line, the exit and its walls, and
join the band by TopVia2. Their 2 um spaces lie over the spaces of the mesh.
A plane would need slits above 30 um (Slt.c.TM2), and strips wider than 5 um
beside a run over 50 um need 5 um of space (TM2.bR), which would uncover the
mesh. The walls beside the exit are TopMetal1 on the shield, 1.64 um from the
wire.

Each unit drops Via4 and Via3 in its plate's margin, clear of the MIM, onto
its group's Metal3 track under its row, and the tracks end on Metal2 buses
left of the array. A Metal4 plane on the shield lies between the tracks and
the plates, with a hole at each unit's via. Without it the tracks saw the
mesh through the gaps between plates, and a small group, whose track crosses
many gaps for each unit, gained more. In the first version (Metal4 tracks, no
plane) the 7-bit array's 64-unit group read 0.166 of a unit low. With the mesh
and Metal5 lines on the shield in the gaps it read 0.079 low. Both figures are
hand sums of the group-to-top capacitors in netlists that ``signoff run
--only drc,lvs,pex`` extracted from those versions on 2026-12-25. With the
plane every group is within 0.022 of a unit (table below). Dummies and spares
tie their bottom plates to the plane, and a via stack at the upper left corner
joins the plane to the band apart from the dummy ring.

Three rules set the pitch: TopMetal2 width and space (TM2.a and TM2.b, 2 um
each) give 4 um, Metal5 plates of 3.2 um (MIM.c) and their space (M5.e)
give 3.44 um, and TopMetal1 width and space give 3.28 um. The shield sets
it, so the pitch is exactly 4 um. ``caps.check_pitch`` refuses a smaller one,
and ``caps.array`` refuses a unit whose PCell puts a Vmim outside the mesh
line over its centre. The 2 um unit passes, and the 3 and 5 um units do not.

Layout-rule script
------------------

The script finds the units as MIM shapes, reads each unit's top plate
through Vmim and its bottom plate from the Metal5 under it, and assigns the
units to groups by the bottom-plate net. For a capacitor array it checks the
following.

.. list-table::
   :header-rows: 1

   * - Check
     - Passes when
   * - units
     - every group holds its unit count, and every unit's plates are on the
       array's nets
   * - sizes
     - every MIM has the same width and height
   * - grid
     - the units fill a rectangular grid of even pitch, each position once
   * - centroid
     - every group's centroid lies within one 5 nm grid step of the array's
       centre; an odd group that does not hold the centre may be off by one
       pitch divided by its unit count
   * - dummy ring
     - every outer position holds a unit with both plates on the shield, with
       at most one under the top-plate exit; otherwise it names the missing
       dummies
   * - shield
     - every TopMetal1 shape of the top plate lies under TopMetal2 on the
       shield (top-plate wiring on any other layer is not judged)
   * - substrate ring
     - the MIM shapes lie inside a hole of a closed p+ tap ring

Test cells
----------

.. list-table::
   :header-rows: 1

   * - Cell
     - Groups
     - Core
     - Units with ring
     - Size
   * - cap_array_small
     - 1, 1, 2, 4, 8
     - 5 x 5, 9 spares
     - 49
     - 34.1 x 29.7 um
   * - cap_array_7bit
     - 1, 1, 2 ... 64
     - 9 x 15, 7 spares
     - 187
     - 75.5 x 45.7 um
   * - cap_array_adc (built by ``make cap-array-adc``, outside CI)
     - 1, 1, 2 ... 256 and an untrimmed Ca of 400 a side, two sides, so
       its full scale is below the specification's 1.0 Vpp
     - 25 x 37 a side, 13 spares
     - 2,106
     - 339.7 x 109.7 um (0.037 mm2)

The sizes are the cells' bounding boxes after ``make build`` and ``make
cap-array-adc`` on 2026-12-25. Both test cells pass DRC, LVS and extraction with "c" in ``signoff run
signoff/primitives.toml`` and the layout-rule script in ``make rules``
(2026-12-25).

The pictures were rendered by ``make pictures`` on 2026-12-25 from the
layouts of ``make build``, with the kit's layer colours. The TopMetal1
mesh (pale) and the TopMetal2 shield (orange) cover the units, whose MIM
plates and Vmim show as squares under them. The Metal3 tracks (red) run
under each row to the Metal2 buses (grey) left of the array, and the top
plate leaves on the right through its walled exit. The substrate ring
(blue) surrounds the whole.

.. figure:: pictures/cap_array_small.png

   cap_array_small: groups of 1, 1, 2, 4 and 8 units of 2 x 2 um on a 4 um
   pitch, a 5 x 5 core with 9 spares inside one ring of dummies, in a
   substrate ring.

.. figure:: pictures/cap_array_7bit.png

   cap_array_7bit: groups of 1, 1, 2 ... 64 units of 2 x 2 um on a 4 um
   pitch, a 9 x 15 core with 7 spares inside one ring of dummies, in a
   substrate ring.

Ratio rows
----------

The ratio rows measure each array after extraction. The bench drives one
group at a time with 1 V of AC at 1 MHz while every other group and the
shield stay at AC ground, and reads the capacitance between that group and
the grounded top plate from the top plate's current. The extracted wiring
between the bottom-plate nets and the top plate is therefore included.

- The ratio error of the largest group against the sum of the others,
  C(largest) / C(others) - 1, is taken over 30 mismatch samples at each
  corner, and its sigma is the row.
- The systematic error of every group, C(group) / C(mean unit) - units, is
  taken without mismatch at each corner, and the largest one is the row. The
  mean unit is the array's total over its unit count, so the row does not move
  with the MIM's corner.

The kit scales every cap_cmim instance by one draw of sigma 1 % over the square
root of its area in um2 (the kit's cap_cmim mismatch model), which is 0.5 % for
a 2 x 2 um unit. For groups of n and m units the ratio error has a sigma of

    sigma = 0.5 % * sqrt(1/n + 1/m)
    8 against 8 units: 0.250 %
    64 against 64 units: 0.0884 %

Each limit is 1.3 times this, rounded up to 0.001 % (``mismatch.limit_percent``),
as for the pairs: 0.325 % and 0.115 %. The hand figure ignores the wiring
capacitance that does not mismatch, about 6 % of a unit, so the simulated
sigma reads a few percent lower. The systematic limit, 0.05 of a unit, is our
own. A group's error of e units moves its code transitions by e LSB, and the
transition at half scale sees the largest group's error twice (once from that
group and once from the others' sum), so 0.05 of a unit keeps the wiring's
share of the DNL near 0.1 LSB.

.. list-table:: Ratio rows (``signoff run signoff/primitives.toml``, 2026-12-25)
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - ratio_cap_array_small, sigma of 30 samples
     - 0.325 %
     - 0.267 %
     - 0.268 %
     - 0.265 %
   * - ratio_cap_array_7bit, sigma of 30 samples
     - 0.115 %
     - 0.0768 %
     - 0.0773 %
     - 0.0763 %
   * - systematic_cap_array_small
     - 0.05 unit
     - 0.0026
     - 0.0024
     - 0.0028
   * - systematic_cap_array_7bit
     - 0.05 unit
     - 0.0197
     - 0.0181
     - 0.0216

A second calculation checks the systematic rows. ``tests/test_cap_ratio.py``
adds each group's extracted wiring to the top plate to its units of the kit's
cap_cmim at tt (1.5 fF/um2 over 4 um2 and 40 aF/um over 8 um, 6.32 fF) and
requires the row's figure at tt to agree within 0.002 of a unit.

Over 200 samples (``signoff sim signoff/primitives.toml cap_ratio --samples
200``, 2026-12-25) the sigmas are 0.2456, 0.2470 and 0.2440 % for the small
array (hand 0.250 %) and 0.0915, 0.0920 and 0.0909 % for the 7-bit array
(hand 0.0884 %) at tt, ss_cold and ff_hot. ``tests/test_mismatch.py`` repeats
this comparison at tt in ``make test``, and at ss_cold and ff_hot in ``make
mc``, and fails beyond 25 %. The 30 sign-off samples
of the 7-bit array read 13 % below the hand figure, which is about one
standard error of a 30-sample sigma.

Deleted dummy ring
------------------

The planted fault dummy_ring_deleted leaves the ring out of the generator, so
group units take the outer positions. On the patched copy (2026-12-25) DRC,
LVS and extraction passed for every cell, because the schematic loses the
dummies with the layout. The ratio rows passed too: the 30-sample sigmas read
0.263 % and 0.104 %, and the systematic rows 0.0046 and 0.0223 of a unit. The
extraction models no etch or lithography at the array's edge, which is what
the ring is for, so only the layout-rule script sees the fault. It reports
"missing dummies: 8 of 16 outer positions hold group units" for the small
array and 38 of 44 for the 7-bit array (the other outer positions are spares).
