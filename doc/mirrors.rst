Current mirrors
===============

``mouldkit.mirrors.current_mirror`` draws a current mirror in one row of the
kit's one-finger MOS PCells: the diode-connected reference in the centre, the
outputs interleaved symmetrically about it, and dummies at both ends, inside
the rings of a pair (a substrate ring for NMOS, a well ring inside a
substrate ring for PMOS). It takes the device (lv_nmos, lv_pmos, hv_nmos,
hv_pmos), the unit W and L, the integer ratios and the number of reference
units, and it returns its gdstk cell, its pins, a SPICE subcircuit written
from the parameters and its matched groups. The routing, taps, dummy ties
and rings are those of the interdigitated pair.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - in
     - Metal2
     - the reference's drain and every gate
   * - out1, out2 ...
     - Metal2
     - the outputs' drains, in the order of the ratios
   * - s
     - Metal2
     - every source
   * - b
     - Metal1
     - body: the tap row, the ring that taps the body, and every dummy terminal
   * - sub
     - Metal1
     - PMOS mirrors only: the substrate ring around the well ring

The subcircuit is ``.subckt NAME in out1 ... s b`` (``... s b sub`` for a
PMOS mirror) with one kit instance per unit (``ng=1``) and no ``m=``.

Structure
---------

Ratios (1, 4) with two reference units give a reference of 2 units and an
output of 8, so the output carries four times the reference current. Each
output must have an even number of units. Only the reference may have an odd
number, and then it takes the centre position. ``mirrors.pattern`` builds the
right half of the row from the centre out: the reference's half first, then
the outputs' halves dealt out by share, each unit to the output furthest
behind. The left half is the mirror image, so the row is mirror-symmetric and
every output's centroid is the reference's.

.. list-table::
   :header-rows: 1

   * - Ratios, reference units
     - Row (R reference, A and B outputs, D dummy)
   * - (1, 1), 2
     - D A R R A D
   * - (1, 4), 2
     - D A A A A R R A A A A D
   * - (1, 1, 2), 2
     - D B A B R R B A B D

Long L is a parameter of the unit, so a sub-nA branch takes a long unit in
the same row. The row grows by L for each unit, because units never share
diffusion. A cascode is not built yet.

The layout-rule script judges a mirror group from the drawn geometry. It
checks the devices and their nets (the dummies by their gate, the reference
and the outputs by their drain), equal W and L for every unit, every output's
centroid on the reference's within one 5 nm grid step, the dummies at the
row ends as for the pairs, and the closed rings. Its units line compares the
drawn count of every role with the group file's units and requires every
output to hold its ratio times the reference's count. The ratios are taken
in the order in which the group file lists the roles, reference first, so
the 1:1:2 cell needs 2, 2 and 4 units. A group file without units or ratios
fails that line.

The mirror cases of ``tests/test_rules.py`` are two out2 units of
mirror_nmos_lv removed one each side of the centre (with the group file as
it is, and edited to match), the same layout listed as 1:1:1 (the counts
pass and the empty positions fail), the labels out1 and out2 swapped, group
files without units or ratios or with ratios that do not fit, a reference
ratio other than 1, an output centroid moved by one grid step and more, a
reference off the centre, an output at a row end, and faulty roles.

The script does not judge which way each unit faces. The generator mirrors
the right half of the row, so every role has as many units facing each way,
but a planted case whose reference units all face one way and whose outputs
face the other passes the script. It stays in the tests as a listed miss.

Test cells
----------

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - Unit W x L (um)
     - Ratios
     - Reference current
   * - mirror_nmos_lv
     - lv_nmos
     - 2 x 2
     - 1:1:2
     - 200 nA (100 nA a unit)
   * - mirror_pmos_hv
     - hv_pmos
     - 2 x 1
     - 1:4
     - 100 nA (50 nA a unit)
   * - mirror_pmos_lv_long
     - lv_pmos
     - 2 x 10
     - 1:1
     - 2 nA (1 nA a unit)

The long-L cell runs at the branch current of the comparator's tail bias: the
plan's power budget gives that bias 2 nW at tt, which is 2.2 nA at 0.9 V, so
the row is taken at 2 nA. All three pass DRC, LVS and extraction in ``signoff
run signoff/primitives.toml`` and the layout-rule script in ``make rules``
(2026-12-25).

The pictures were rendered by ``make pictures`` on 2026-12-25 from the
layouts of ``make build``, with the kit's layer colours. The gates
(GatPoly, red) sit over Activ (green), the Metal1 verticals (blue) rise
into the Metal2 buses (grey) above the row, and the rings are Activ under
Metal1 with their contacts (cyan). The long-L cell measures 72.9 x 9.6 um
in ``make build``, so at this size its units show only as a row.

.. figure:: pictures/mirror_nmos_lv.png

   mirror_nmos_lv: lv_nmos mirror, units of 2 x 2 um, ratios 1:1:2 with two
   reference units (D B A B R R B A B D), in a substrate ring.

.. figure:: pictures/mirror_pmos_hv.png

   mirror_pmos_hv: hv_pmos mirror, units of 2 x 1 um, ratio 1:4 with two
   reference units, in a well ring inside a substrate ring.

.. figure:: pictures/mirror_pmos_lv_long.png

   mirror_pmos_lv_long: lv_pmos mirror, units of 2 x 10 um, ratio 1:1 with
   two reference units, in a well ring inside a substrate ring.

Ratio rows
----------

The bench holds every output's drain at the reference's own drain voltage
with a voltage-controlled source, so that channel-length modulation adds no
error, and divides each output current by its ratio times the reference
current. The error is printed in percent, and its sigma over 30 mismatch
samples at each corner is the row.

A unit's current at a given gate voltage varies by
sigma_I = hypot(sigma_Vt / (Id/gm), sigma_beta), where sigma_Vt and
sigma_beta come from the kit's mismatch parameters for the unit's W and L
(as for the pairs) and Id/gm is simulated for one diode-connected unit at the
bench's current per unit and the corner. With n_ref reference and n_out
output units, the ratio error has a sigma of

    sigma = sigma_I * sqrt(1/n_ref + 1/n_out)

Each limit is 1.3 times the largest hand sigma over the three corners,
rounded up to 0.001 % (``mismatch.limit_percent``), as for the pairs.

.. list-table:: Hand sigma and limits (``benches/mismatch.py`` with the kit's models, as ``tests/test_mismatch.py`` computes them, 2026-12-25)
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - ratio_mirror_nmos_lv_out1
     - 5.687 %
     - 7.181 %
     - 5.045 %
     - 9.336 %
   * - ratio_mirror_nmos_lv_out2
     - 4.925 %
     - 6.219 %
     - 4.370 %
     - 8.085 %
   * - ratio_mirror_pmos_hv_out1
     - 5.415 %
     - 6.692 %
     - 4.611 %
     - 8.700 %
   * - ratio_mirror_pmos_lv_long_out1
     - 1.552 %
     - 2.003 %
     - 1.305 %
     - 2.604 %

.. list-table:: Sigma of 30 sign-off samples (``signoff run signoff/primitives.toml``, 2026-12-25)
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ff_hot
   * - ratio_mirror_nmos_lv_out1
     - 5.15 %
     - 6.62 %
     - 4.27 %
   * - ratio_mirror_nmos_lv_out2
     - 5.11 %
     - 6.53 %
     - 4.24 %
   * - ratio_mirror_pmos_hv_out1
     - 4.99 %
     - 6.17 %
     - 4.25 %
   * - ratio_mirror_pmos_lv_long_out1
     - 1.41 %
     - 1.82 %
     - 1.17 %

.. list-table:: Sigma of 200 samples (``signoff sim signoff/primitives.toml mirror_ratio --samples 200``, 2026-12-25)
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ff_hot
   * - ratio_mirror_nmos_lv_out1
     - 5.22 %
     - 6.66 %
     - 4.34 %
   * - ratio_mirror_nmos_lv_out2
     - 4.71 %
     - 6.00 %
     - 3.91 %
   * - ratio_mirror_pmos_hv_out1
     - 5.32 %
     - 6.58 %
     - 4.52 %
   * - ratio_mirror_pmos_lv_long_out1
     - 1.54 %
     - 1.98 %
     - 1.27 %

The 200-sample sigmas lie 1 to 14 % under the hand figures, and
``tests/test_mismatch.py`` repeats the comparison at tt in ``make test``, and
at ss_cold and ff_hot in ``make mc``, and fails beyond 25 %. The lv NMOS reads lowest against its hand figure, as the lv
NMOS pairs did, because a threshold shift reaches the gate voltage of a
diode-connected lv NMOS unit at only part of its size (see the pair offset
note). The 30-sample sigma of the 1:2 output reads as high as the 1:1
output's, against 0.87 times it in the hand calculation, which is within the
scatter of 30 samples.

In the first version of the bench the test cells had 1 x 1 um (lv NMOS) and
1 x 0.5 um (hv PMOS) units, whose ratio sigma of 9 to 14 % says little about
the primitive, and the solver's 1e-18 A current tolerance left 3 of 200 samples
at ff_hot without an operating point. The units were enlarged and the
tolerance set to 1e-15 A, under 1 ppm of the 2 nA branch, after which every
run of the 200-sample tables converged.
