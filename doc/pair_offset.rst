Pair offset
===========

The datasheet row of each pair is its input-referred offset: the difference
of the two gate voltages when both halves carry the same drain current, as
a sigma over mismatch samples. The bench ``benches/pair_offset.sp`` holds
all six test cells, each half diode-connected and fed 200 nA, and prints
``offset_<cell>_mv`` for one sample. ``signoff run signoff/primitives.toml``
runs it on the extracted netlists over 30 mismatch samples at tt, ss_cold
and ff_hot.

The current sources of the bench are ideal. They are part of the testbench,
not of a cell.

Hand calculation
----------------

The kit draws the mismatch of each instance from four parameters of its
model file: a threshold shift ``delvto`` (V um), a mobility factor
``factuo`` (um), and width and length deltas ``dw`` and ``dl``, each scaled
by ``1/sqrt(W L)`` with W and L in um. One unit of W x L then has

.. math::

   \sigma_u = \sqrt{\left(\frac{delvto}{\sqrt{WL}}\right)^2
              + \left(\frac{I_D}{g_m}\right)^2
                \left(\frac{factuo^2}{WL} + \left(\frac{dw}{W}\right)^2
                      + \left(\frac{dl}{L}\right)^2\right)}

and a pair of n units per side has ``sigma = sqrt(2) sigma_u / sqrt(n)``.
Id/gm is simulated for one diode-connected unit at its current and corner,
with the kit's typical, slow and fast models. ``mouldkit/mismatch.py``
reads the four parameters from the kit's files and refuses a model file
that draws them in any other form, so the formula cannot silently drift
from the kit.

.. list-table:: Kit mismatch parameters
   :header-rows: 1

   * - Device
     - delvto (mV um)
     - factuo (um)
     - dw, dl (nm)
   * - sg13_lv_nmos
     - 3.9
     - 0.005
     - 4, 2
   * - sg13_lv_pmos
     - 2.2
     - 0.0033
     - 4, 2
   * - sg13_hv_nmos
     - 7.0
     - 0.005
     - 3, 3
   * - sg13_hv_pmos
     - 4.5
     - 0.004
     - 3, 3

Each limit is 1.3 times the largest hand sigma over the three corners,
rounded up to 0.1 mV. The margin covers the sampling error of 30 samples
(about 13 % standard error of a sigma) and the wiring of the extracted
cell. The threshold term dominates everywhere, so the hand sigma hardly
moves with the corner.

Results
-------

Hand sigmas and Id/gm come from ``mouldkit.mismatch`` with ngspice 45.
The 30-sample figures are those of ``signoff run signoff/primitives.toml``
and the 200-sample figures those of ``signoff sim signoff/primitives.toml
pair_offset --samples 200 --corner C`` for each corner, all run on
2026-12-24 on the extracted netlists. All figures are in mV and are given
as tt / ss_cold / ff_hot.

.. list-table::
   :header-rows: 1

   * - Cell
     - Units per side, current per unit
     - Id/gm
     - Hand sigma
     - 30 samples
     - 200 samples
     - Limit
   * - pair_id_pmos_lv
     - 4, 50 nA
     - 34.9 / 27.0 / 41.8
     - 1.97 / 1.97 / 1.98
     - 1.44 / 1.45 / 1.44
     - 1.95 / 1.96 / 1.94
     - 2.6
   * - pair_id_nmos_lv
     - 2, 100 nA
     - 33.0 / 26.0 / 38.3
     - 5.52 / 5.52 / 5.53
     - 3.21 / 3.26 / 3.12
     - 5.33 / 5.40 / 5.17
     - 7.2
   * - pair_cc_nmos_lv
     - 4, 50 nA
     - 32.0 / 25.0 / 36.1
     - 3.91 / 3.90 / 3.91
     - 3.51 / 3.59 / 3.28
     - 3.69 / 3.76 / 3.46
     - 5.1
   * - pair_cc_pmos_lv
     - 4, 50 nA
     - 34.9 / 27.0 / 41.8
     - 1.97 / 1.97 / 1.98
     - 1.94 / 1.93 / 1.94
     - 1.99 / 1.99 / 1.98
     - 2.6
   * - pair_id_nmos_hv
     - 2, 100 nA
     - 37.2 / 28.6 / 45.1
     - 9.91 / 9.90 / 9.91
     - 10.61 / 10.72 / 10.56
     - 10.97 / 11.05 / 10.92
     - 12.9
   * - pair_cc_pmos_hv
     - 2, 100 nA
     - 51.3 / 43.1 / 58.8
     - 6.38 / 6.38 / 6.39
     - 5.52 / 5.46 / 5.58
     - 6.94 / 6.96 / 6.92
     - 8.4

Every row is met at all three corners. At 200 samples every cell is within
12 % of its hand figure, which ``tests/test_mismatch.py`` holds to 25 % at
each corner.

The 30 sign-off samples of pair_id_pmos_lv and pair_id_nmos_lv fall 27 %
and 42 % under the hand figure. They are kept as listed misses of the
30-sample comparison. The signoff samples use fixed seeds, and splitting
the 200-sample tt run into blocks of 30 gives 3.2, 4.9, 5.4, 5.3, 5.9 and
5.4 mV for pair_id_nmos_lv, so the first block is a low draw and not a
bias of the cell. A draw that low would pass a pair whose true sigma is
1.7 times its limit, so the sign-off row alone does not hold the hand
calculation. The 200-sample comparison of the unit tests does.
