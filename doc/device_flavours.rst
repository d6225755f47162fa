Device flavours
===============

SG13G2 offers one thin-oxide flavour (sg13_lv_nmos, sg13_lv_pmos) and one
thick-oxide flavour (sg13_hv_nmos, sg13_hv_pmos), and no low-threshold
device. The thesis Ultra-Low Power SAR-ADC in 28nm CMOS Technology chose
between regular- and low-threshold devices of one oxide. We choose between
the two oxides, so every choice of the thesis is made again here from the
kit's models, at tt 27 C, ss -40 C and ff 85 C, all at 0.9 V.

The numbers come from ``make device-study``, which runs
``benches/device_flavours/study.py``. It fills the deck templates under
``benches/device_flavours/decks`` for each flavour and corner, runs about
36 small ngspice decks two at a time (one thread each, ``JOBS=N`` for
more), and writes the tables under ``benches/device_flavours/tables``, the
include of this note and the two plots. Every figure below is from the run
of 2026-12-25 with ngspice 45 and the kit's corner libraries cornerMOSlv
and cornerMOShv. The whole study took 5 s with two jobs on this machine.
The comparator's sizing code reads the tables, never copies of their
numbers.

What changes the thesis's reasoning
-----------------------------------

- A longer channel raises the lv NMOS's off current instead of cutting it.
  At Vds = 0.9 V an lv NMOS of 0.15 / 0.13 um leaks 0.019 nA per um at tt
  and 2.9 nA per um at ff 85 C, and at L = 1 um it leaks 0.31 and 37 nA
  per um. The thesis (section 4.3, Digital transistor sizing) found the
  leakage falling with L up to about 100 nm. Only the lv PMOS behaves that
  way here (3.5 nA per um at 0.13 um, 0.37 at 1 um, ff 85 C).
- The thick oxide is the low-leakage flavour. An hv NMOS of 0.3 / 0.45 um
  leaks 6.1 pA at ff 85 C against 0.44 nA for the smallest lv NMOS, and the
  hv PMOS 19 pA against 0.52 nA. Its constant-current threshold at Vds =
  0.9 V is 0.59 V at tt and 0.73 V at ss -40 C, against 0.38 and 0.52 V
  for the lv NMOS.
- The thin oxide's gate leaks far more than the thesis's input pair. The
  thesis measured 100 to 200 fA on its input devices in reset (section 4.8,
  Comparator). An lv PMOS input device of 5 / 0.5 um in the same reset
  state (source and drain at vdd) draws 4.8 pA at tt and 27 pA at ff 85 C
  into a top plate at 0.45 V, and 64 pA at 0.31 V and ff 85 C. Over a
  100 us conversion that moves a 5.8 pF top plate by up to 1.1 mV, about
  one LSB. The kit has no thick-oxide device with a low threshold, so the
  remedy of the thesis is not available. Our reset, with the tail on and
  the pair's drains held at vss, leaves at most 3.0 pA (52 uV).
- The lv flavour cannot take a bootstrapped gate. An lv switch's gate
  reaches vdd + vin, 1.6 V at an input of 0.7 V, which is exactly the
  1.6 V gate-body limit of the lv model cards and above the 1.2 V for which
  the kit's documentation offers the thin oxide.
- The body effect of the bulk PMOS costs headroom. From the body slope of
  the lv PMOS sweep at 1 nA per square, n is about 1.19 at tt, and the
  pair's wells stay at vdd, so the input pair fits between its two margins
  only in a band of about 0.5 to 2.5 nA per um of width (table of the pair
  window below).
- The hv model cards carry no gate tunnelling, and the hv NMOS card no
  gate-induced drain leakage. The hv leakage figures below are what the
  models give. No choice below rests on those missing terms, because every
  choice of hv is made on lv terms that the models do carry.

Choices
-------

Section numbers are those of the thesis's own headings.

.. list-table::
   :header-rows: 1

   * - Role
     - Thesis's choice and reason
     - Our choice
     - The number that decided it
   * - SAR and clock logic
     - regular Vt where possible, for the lowest static current, at the
       smallest width (section 4.3, Digital transistor sizing); low Vt
       named as future work against race conditions (section 7.8)
     - hv, minimum size
     - off current at ff 85 C: hv NMOS 0.3 / 0.45 um 6.1 pA and hv PMOS
       0.3 / 0.4 um 19 pA, against 0.44 and 0.52 nA for the smallest lv
       devices; about 400 lv devices would leak some 170 nW at ff 85 C,
       over the 100 nW limit on their own
   * - Sampling logic and its delay element's current source
     - regular-Vt logic; the current source is one PFET with its gate at
       ground and a long channel, with no bias network; an off NFET's
       leakage is named as an option for a longer delay (section 4.6,
       Delay element)
     - hv logic; hv PMOS with a long channel and its gate at vss
     - the on current of an hv PMOS of 0.3 / 2 um is 0.318, 0.674 and
       1.07 uA per um at ss, tt and ff, 0.47 and 1.59 times tt, as the hv
       NMOS drivers' on current (0.49 and 1.59 times tt), so the delay
       tracks the settling it times; an off hv NMOS leaks 3.0e-6 to
       0.020 nA per um between ss and ff, a spread of 6700
   * - Bottom-plate drivers
     - regular-Vt digital inverters (section 4.3)
     - hv
     - on current of the hv NMOS 7.0 uA per um at ss -40 C, ample for the
       256-unit step within a bit cycle; off current as for the logic
   * - Bootstrapped switch, every device
     - no flavour stated (section 4.7, Bootstrapped sampling switch)
     - hv
     - the lv gate at vdd + vin reaches the lv gate-body limit of 1.6 V
       at vin = 0.7 V; an lv switch of 2 / 0.13 um leaks up to 13 pA out
       of the held node at ff 85 C (230 uV over 100 us), the hv switch of
       2 / 0.45 um 0.04 pA; the price is the on-resistance at ss -40 C and
       vin = 0.7 V, 18.6 kOhm at a 0.9 V boost and 265 kOhm at 0.8 V
       (lv: 0.94 and 1.6 kOhm)
   * - Comparator input pair
     - low Vt, large devices for noise and mismatch; a low-Vt thick-oxide
       device against its gate leakage in reset (section 4.8, Comparator)
     - lv PMOS, wells at vdd, reset with the tail on and the drains at vss
     - at ss -40 C an hv PMOS needs 0.61 V of source-gate voltage for
       1 nA per square (source at 0.85 V), the lv PMOS 0.34 V, and the
       pair has at most 0.35 V at the 0.47 V common mode; gate current in
       the thesis's reset state up to 64 pA, in ours at most 3.0 pA
   * - Latch
     - low Vt, because the high-Vt latch of the earlier design was prone
       to metastability (section 4.8)
     - lv
     - on current at ss -40 C 160 uA per um for the lv NMOS against 7.0
       for the hv NMOS; the hv thresholds at ss -40 C add up to 1.47 V,
       well above the 0.9 V supply
   * - Reset switches to vss (latch nodes and the pair's drains)
     - low Vt, like every comparator device (section 4.8)
     - hv NMOS
     - off current at ff 85 C and Vds = 0.9 V: an lv NMOS of 0.15 / 0.13 um
       leaks 0.44 nA, 4 % of a 10 nA integration current per side, and
       more at longer L; an hv NMOS of 0.3 / 0.45 um leaks 6.1 pA; with a
       gate at vdd it still carries 7.0 uA per um at ss -40 C, which resets
       a 43 fF node in about 20 ns
   * - Neutralisation capacitors
     - MOS capacitors N3 and N4 (section 4.8)
     - lv, of the input device's oxide
     - the thin oxide gives 12.3 to 12.8 fF per um2 in inversion against
       4.4 to 4.7 for the thick one (tt), and its overlap capacitance per
       um moves with the input device's over the corners, because it is
       the same oxide (lv PMOS gate-off capacitance 1.06 to 1.11 fF per um
       at L = 0.13 um); their gate leakage counts into the top plate's
       droop as the input device's does
   * - Output inverters
     - low Vt with stacked NMOS, because the outputs rest high (section
       4.8 and appendix B.5)
     - hv
     - the off NMOS of a resting output leaks 6.1 pA (hv 0.3 / 0.45 um)
       against 0.44 nA (lv 0.15 / 0.13 um) at ff 85 C, and the hv on
       current of 7.0 uA per um at ss -40 C drives the clock logic in
       nanoseconds
   * - Capacitor-array switches
     - regular Vt; low Vt named as future work, for faster settling if
       the leakage allows (section 7.8, Future work)
     - hv (the bottom-plate drivers)
     - an lv driver would settle about 23 times faster (160 against
       7.0 uA per um at ss -40 C), but settling is not the limit at
       1 kS/s, and twenty lv drivers of 1 um would leak about 55 nW at
       ff 85 C

A switch in the comparator's integrating path (between the pair and the
latch) sees less than 0.3 V of gate drive in our reset scheme, which no
hv device can use (hv PMOS threshold 0.42 V at ff 85 C and 0.75 V at
ss -40 C), so it stays lv. Which device takes that place is the
comparator's decision.

Input pair window
-----------------

The comparator's input pair must leave its tail in saturation at the top
common mode and stay saturated itself at the latch trip at the bottom
one. The study places one lv PMOS of each candidate size (well at vdd,
fingers of at most 1.25 um) on an ideal current source from vdd and finds
its common source at every corner:

- tail margin: vdd minus the common source, with the gate at 0.47 V and
  the drain at 0.1 V;
- pair margin: the common source minus the latch trip, with the gate at
  0.31 V and the drain at the trip, 0.30 V.

A point is inside the window when both margins reach 4 kT/q at every
corner (80 mV at ss -40 C, 103 mV at tt, 124 mV at ff 85 C), where a
device in weak inversion carries 98 % of its saturated current. The tail
margin is tightest at ss -40 C and the pair margin at ff 85 C, for every
candidate. The table of the pair window below gives, for each size and
current per side, either "inside" or the margin that misses and by how
many mV. Inside at every corner are:

.. list-table::
   :header-rows: 1

   * - L (um)
     - W per side (um): currents per side inside (nA)
   * - 0.25
     - 2: 2, 5; 5: 5, 10; 10: 10, 20; 20: 20, 50; 50: 50, 100
   * - 0.5
     - 2: 2, 5; 5: 5, 10; 10: 5, 10, 20; 20: 10, 20, 50; 50: 50, 100
   * - 1.0
     - 2: 2; 5: 2, 5, 10; 10: 5, 10, 20; 20: 10, 20; 50: 20, 50, 100

Every other point of the grid (W of 2, 5, 10, 20 and 50 um, L of 0.25,
0.5 and 1 um, 2 to 100 nA) is outside. Above the band the tail runs out of
headroom at ss -40 C, below it the common source falls to the trip at
ff 85 C. The plan's probe pair of 5 / 0.5 um at 10 nA keeps 87 mV of tail
margin at ss -40 C and 170 mV of pair margin at ff 85 C (the design review
note, review of the comparator plan, read 87 mV and 0.16 V).

The offset column gives the threshold term of the pair's offset sigma,
sqrt(2) times the kit's 2.2 mV um over the square root of W L, so the
2.5 mV target asks for at least 1.55 um2 per side before the current-factor
term and the latch are counted.

Second sources
--------------

Each kind of figure is compared once with a figure that does not come from
the same sweep, in ``tests/test_device_flavours.py``:

- the weak-inversion gm/Id of the lv PMOS against 1/(n Ut), with n from
  the body slope of the same sweep (the source-gate voltage at two source
  voltages and a fixed current), within 10 %;
- the lv PMOS threshold mismatch coefficient against the 300-sample sigma
  of the pair_cc_pmos_lv cell (the pair offset note), within 10 %;
- the off and on currents against the device table of the plan, and the
  switch's on-resistance against the plan's switch probe, within 15 %;
- the gate capacitance at L = 1 um against the oxide capacitance of the
  model card's oxide thickness, within 25 %;
- gm/Id and intrinsic gain against the model's own operating-point gm and
  gds, and the threshold against the current at that gate voltage, in a
  second ngspice run;
- the tail margin against a hand solution from the gm/Id table;
- the gate leakage and the switch's off current against the slope of a
  floating node in a transient, with the sign;
- the threshold extractor on a synthetic curve whose threshold is known.

Two of these comparisons miss today and stay in the tests as listed misses
(the README's list). The lv PMOS gate capacitance at tt is 12.3 fF for the
test's device against 17.5 fF by hand from the card's oxide thickness, 30 %
under, while the lv NMOS lands 17 % under and both hv devices within 12 %;
the hand figure counts the drawn area and no depletion or overlap, so the
gap is named but not yet explained. The top plate in the gate-leakage
transient rises 24.6 mV in 1 ms, 24.6 pA, against 27.5 pA in the table,
10.3 % under against a 10 % bound; the plate's own rise lowers the
leakage as it goes, which the single-point table does not see.

Tables
------

.. image:: device_flavours/off_current.png
   :alt: off current per um of W against L for the four flavours at three corners

.. image:: device_flavours/gm_id.png
   :alt: gm/Id against current per square for the lv NMOS and lv PMOS at three lengths and three corners

The note shows a part of each table. The CSV files hold every point:
lengths from the minimum to 2 um, gm/Id of all four flavours at source
voltages of 0.45 to 0.85 V for the PMOS, switch currents at every pair of
held and other voltages, and the pair window at every corner. The gm/Id
sweeps run the gate 0.3 V beyond either rail, so that 1 nA per square is
reached where a device already carries more at zero bias (the lv NMOS at
ff 85 C needs -53 mV at L = 0.5 um). Densities that no sweep reaches are
printed by the study and left out of the table.

.. include:: device_flavours.inc
