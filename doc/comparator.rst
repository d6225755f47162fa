Comparator
==========

The comparator is a dynamic latched comparator with an lv PMOS input pair
fed by a biased tail. In reset the tail current flows through the pair into
hv NMOS switches that hold the pair's drains at vss, and the latch nodes are
held at vss as well, so both outputs are high. When reset falls, the pair's
currents charge its two drains, each loaded by about 220 fF on the extracted netlist (130 fF on the schematic), until the
higher drain turns on the latch PMOS whose source it is. The latch then
pulls the other side's node to vss, and the winning node follows its drain
up. Each latch node drives an lv inverter and two hv inverters; inp above
inn makes outn fall. The schematic is ``blocks/comparator/comparator.spice``
and its block description is ``blocks/comparator/README.md``. The layout is
drawn from the library's primitives by ``blocks/comparator/layout.py``
(``make build``), and every row of the comparator is held on its extracted
netlist.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - inp, inn
     - input
     - top plates of the two capacitor arrays, common mode 0.30 to 0.47 V
   * - reset
     - input
     - high holds the comparator in reset
   * - idle
     - input
     - high from done until the falling edge of clk; switches the tail off
   * - outp, outn
     - output
     - decisions, both high in reset
   * - vdd, vss
     - supply
     - 0.9 V

.. list-table:: Devices
   :header-rows: 1

   * - Role
     - Device, W / L in um
     - Why
   * - input pair
     - lv PMOS, 4 units of 5 / 0.5 (ng 4) per side, wells at vdd; drawn as
       16 units of 1.25 / 0.5 per side
     - 20 um per side at about 16 nA per side sits inside the pair window
       of the device-flavour note at every corner; the threshold term of the
       offset is 0.99 mV
   * - tail and its diode
     - lv PMOS 56 / 4 (28 units of the 2 / 4 diode)
     - long, so its current hardly moves with the common source
   * - bias reference
     - hv PMOS 0.15 / 300 with its gate at vss, hv NMOS diode 4 / 4 and
       mirror 16 / 4
     - a few nA with no resistor; the current rises from ss to ff, which is
       the sense both margins want
   * - idle switch
     - lv PMOS 1 / 0.4
     - in series with the tail; at 16 nA per side it drops millivolts
   * - integration capacitors
     - lv PMOS 9 / 1 (ng 2), gate on the drain, source, drain and well at
       vdd
     - sized for the noise at ff 85 C
   * - neutralisation devices
     - lv PMOS 10 / 0.4 (ng 8) from each drain to the other input
     - the thesis's N3 and N4, of the input device's oxide; their overlap
       capacitance, which cancels the pair's, depends on W only
   * - latch
     - lv PMOS 1 / 0.5 (sources on the drains), lv NMOS 1 / 0.5
     - the thesis's P5, P6, N1 and N2
   * - reset switches
     - hv NMOS 0.3 / 0.45 on both drains and both latch nodes
     - leak picoamps at ff 85 C, where an lv switch would leak 4 % of the
       integration current
   * - first inverter
     - lv NMOS 1 / 0.5 with an hv NMOS footer 1 / 0.45, lv PMOS 0.15 / 0.5,
       hv PMOS precharge 0.3 / 0.4
     - its NMOS matches the latch NMOS, so it sees the winning node as soon
       as the latch does; the footer, off in reset, stops its leakage, and
       the precharge holds the node between them at vdd in reset
   * - output inverters
     - hv PMOS 1 / 0.4, hv NMOS 0.6 / 0.45, two per side
     - the thesis's buffers, plain

Datasheet
---------

The table below is written by ``make datasheet`` from the last sign-off run
of sar_adc, with each figure at the three corners of the specification on
the extracted netlist. Decision time and energy are given for the worse of
the two common modes. The energy is the supply charge of one cycle from
release to the end of the next reset, less the bias branch and the tail's
settled current in reset, times the supply; with the gain bench's timing
the comparator sits decided for about 5 us of that cycle.

.. include:: comparator_datasheet.inc

Layout
------

The layout is a stack of blocks about one vertical axis, the input pair at
the top and the bias reference at the bottom. Each block sits in its own
guard rings, well and substrate rings around PMOS and a substrate ring
around NMOS. The matched parts are cells of the library:

.. list-table:: Blocks, top to bottom
   :header-rows: 1

   * - Block
     - Drawn as
   * - input pair
     - common-centroid pair, lv PMOS 1.25 / 0.5, rows ABBAABBAABBAABBA and
       BAABBAABBAABBAAB (16 units per side)
   * - neutralisation devices
     - interdigitated pair with a source per half, lv PMOS 1.25 / 0.4,
       8 units per side, each half's source and drain on its own drain node
   * - integration capacitors
     - interdigitated pair, lv PMOS 4.5 / 1, 2 units per side, drains and
       source at vdd
   * - latch PMOS
     - interdigitated pair with a source per half, lv PMOS 0.5 / 0.5, 2 units
       per side, gates cross-coupled
   * - latch NMOS
     - interdigitated pair, lv NMOS 0.5 / 0.5, 2 units per side, gates
       cross-coupled
   * - switches and inverters
     - two rows of our own, NMOS and PMOS, each mirror-symmetric about the
       axis with the outp path on the left
   * - idle switch
     - our own, one device
   * - tail and its diode
     - current mirror, lv PMOS 2 / 4, ratio 1 : 28
   * - bias mirror
     - current mirror, hv NMOS 2 / 4, 2 reference units, ratio 1 : 4
   * - reference
     - our own, hv PMOS 0.15 / 300, which sets the width of 305 um

Each net that joins blocks runs on a vertical Metal3 spine, with a Via2 onto
every Metal2 bus or track of that net that it crosses. Mirrored nets (x1 and
x2, o1 and o2, inp and inn and the output paths) run on spines at mirrored
positions, so both halves see the same neighbours. vss runs on the axis and
vdd on two spines beside it, and both tie every ring they cross through a
via stack. The top cell labels every spine with its net, so ``signoff`` and
the layout-rule script read the same names as the schematic.

``make build`` writes the comparator's GDS and its group file, which lists
the seven matched groups with their nets renamed to the comparator's. The
layout-rule script (``make rules``) judges each group on the devices inside
its own ring, as it judges the test cells, and all 52 of its checks on the
comparator pass. The rule measurements pass as well: the smallest Metal1
space beside a wide line is 0.44 um against the 0.22 um of M1.e, and no N+
Activ lies further than 2.67 um from a tie, against the 20 um of LU.b (CI
run of commit 980d85a, 12:31 UTC).

The library's units have one finger each, so every unit carries its own
source and drain, and every vertical of a pair crosses the whole bus stack.
On the first extraction (``signoff extract`` and ``signoff sim`` of the gain
bench, 2026-12-25 11:38 UTC) each drain carried about 85 fF of wiring, about
53 fF of it to the inputs and the common source, and the decision took 3.5
to 3.7 us at tt against 1.7 to 1.8 us on the schematic. The bias mirror was
raised from 1 : 1.5 to 1 : 4, which doubles the tail current and brings the
decision back to about 1.9 us at tt, at the cost of the tail margin at
ss -40 C (design review, R23).

The library takes only whole unit counts and a gate of at least 0.4 um, so
the schematic was changed to suit: the tail is 28 units of its diode and
the bias mirror's ratio a whole number, and the neutralisation devices and
the idle switch are 0.4 um long. The neutralisation devices cancel the
pair's gate-drain overlap with their own, which depends on W only.

The latch NMOS takes its halves the other way round from the latch PMOS.
The library puts the second gate bus on top of the stack, next to the ring,
so with both latch pairs drawn alike o1 carried 5.0 % more wiring
capacitance than o2. Swapped, each latch node has one outer bus (design
review, R25).

``benches/comparator/balance.py`` (the bench comparator_balance) reads the
wiring capacitors of the extracted netlist and prints each latch node's,
drain's and first inverter output's total. The row
``comparator_latch_balance`` holds o1 and o2 within 2 %.

.. list-table:: Wiring capacitance on the extracted netlist (sign-off run started 11:56 UTC)
   :header-rows: 1

   * - Nodes
     - fF
     - Apart
   * - latch nodes o1 / o2
     - 34.5 / 34.3
     - 0.66 %
   * - drains x1 / x2
     - 84.9 / 86.3
     - 1.64 %
   * - first inverter outputs ap / an
     - 11.6 / 11.8
     - 2.24 %

Changes against the thesis
--------------------------

The thesis Ultra-Low Power SAR-ADC in 28nm CMOS Technology (section 4.8,
Comparator, and figure 4.9) isolates the input pair from the latch in reset
with P3 and P4, so the pair's drains float to vdd, and feeds the pair from
vdd. We changed the following, each for the reason given.

- The pair is fed by a biased tail, which the thesis itself names as the
  simplest cure for the offset's dependence on the common mode (section
  4.8), and which the switchback order needs from 0.30 to 0.47 V.
- In reset the tail current flows through the pair into switches that hold
  its drains at vss (design review, R18). A drain that floats up in reset
  dumps its charge into the integration at release. With the drains held,
  the gain at the trip of the first decision after the tail comes on is
  within 2 % of the steady one at tt and ff 85 C and 12 % below it at
  ss -40 C (gain bench, below).
- P3 and P4 are gone. With the drains held at vss, a PMOS switch between
  pair and latch would have no gate drive at release (device-flavour note),
  and the drains now feed the latch PMOS sources directly.
- The reset switches, the reference and the output inverters are hv, and
  the input pair, latch, neutralisation and integration devices lv, as the
  device-flavour note decides. The thesis used low-Vt devices throughout.
- The thesis stacks the NMOS of its output inverters against leakage
  (appendix B.5). Our hv NMOS leaks picoamps, and in a stack its inner node
  fell to -0.29 V after each decision, where ngspice's time step collapsed
  in a few mismatch samples, so the inverters are plain.
- The node between the first inverter's NMOS and its footer is held at
  vdd in reset by an hv PMOS. With both of them off it floated and kept the
  last decision, and on the extracted netlist each decision then leaned
  against the one before: the search at 0.31 V alternated at every step and
  every sample printed a difference of 0.67 mV (design review, R24).
- The first inverter is lv, with an NMOS matched to the latch NMOS. The
  winning node rises only as fast as the pair charges its drain, and with an
  hv first inverter, whose threshold is above 0.6 V at ss -40 C, it had to
  follow the drain most of the way to the common source; some mismatch
  samples at tt had not decided 3.5 us after release.

Sizing against the benches
--------------------------

``blocks/comparator/sizing.py`` (``make sizing``, part of ``make test``)
reads the device-flavour tables, the kit's mismatch coefficients and the
figures of the last ``signoff run signoff/sar_adc.toml``, and prints its
predictions beside the measured figures. It exits non-zero when a target is
missed and names it. The sizes are held in its ``DESIGN`` table and checked
against the schematic by ``tests/test_comparator_sizing.py``; nothing writes
the netlist. A run simulated on the extracted netlist is accepted when its
summed W per model and length, dummies left out, agrees with ``DESIGN``, so
a stale run is refused. The figures below are from the sign-off run started
on 2026-12-25 at 11:56 UTC and ``make sizing`` on that run, both on the
extracted netlist with ngspice 45.

.. list-table:: Targets, at the worst corner and common mode
   :header-rows: 1

   * - Quantity
     - Target
     - Predicted
     - Measured
     - Specification
   * - offset sigma
     - 2.5 mV
     - 2.19 mV (ff 85 C)
     - 1.62 mV (ff 85 C, 30 samples)
     - 5 mV
   * - offset mean plus and minus three sigma
     -
     -
     - -4.08 to 5.63 mV (ff 85 C)
     - within 15 mV
   * - input-referred noise (pair and reset kT/C, latch not included)
     - 0.2 LSB rms
     - 0.166 LSB (ff 85 C)
     - 0.142 LSB (ff 85 C, 0.45 V)
     - 0.3 LSB
   * - offset difference, 0.31 against 0.45 V
     - 0.1 mV sigma
     - 0.026 mV (ff 85 C)
     - 0.024 mV (ff 85 C, 30 samples)
     -
   * - tail margin at 0.47 V beyond 4 kT/q
     - 0
     - 12.6 mV (ss -40 C)
     - 11.9 mV (ss -40 C)
     -
   * - pair margin at the trip at 0.30 V beyond 4 kT/q
     - 0
     - 97.1 mV (tt)
     - 95.5 mV (ff 85 C)
     -
   * - ten decisions at ss -40 C
     - under 100 us
     - 59.8 us
     -
     -

The offset prediction is the pair's threshold and current-factor terms and
the latch's threshold terms referred through the measured gain at the trip.
On the schematic it lay within 18 % of the Monte Carlo sigma. On the
extracted netlist the gain at the trip is 14 to 31 % lower, so the latch
term, which counts the latch NMOS threshold one for one at the drains,
weighs more, and the prediction is 1.31 to 1.35 times the Monte Carlo at tt
and ff 85 C and 1.05 times at ss -40 C. Worked back from the Monte Carlo,
the latch acts like 5 to 7 mV at the drains, not the 8.96 mV the sizing
code takes. The two misses of the plan's 25 % stay as listed misses in
``tests/test_comparator_sizing.py``; the prediction errs on the safe side.

The noise prediction is 1.03 to 1.17 times the bench's figure, inside the
plan's 25 %. It counts the pair's shot noise, 2qI per device times the
thermal-noise factor of the kit's lv PMOS card (fnto = 1.85, which .noise
applies to the channel noise as well), over the noise bandwidth 1/(2T) of a
window T = C V_trip / I, and adds the reset kT/C. It takes the drains'
capacitance from the device tables alone, about 155 fF against the bench's
220 fF on the extracted netlist, so its window is about 20 % short and
its agreement partly a cancellation.

.. list-table:: Gain bench (``benches/comparator/comparator_gain.sp``), extracted netlist
   :header-rows: 1

   * - Corner
     - Gain at the trip, 0.31 / 0.45 V
     - First decision after the tail comes on
     - Release to trip (ns)
     - Release to output (ns)
   * - tt
     - 7.38 / 7.29
     - 7.47 / 7.36
     - 1276 / 1335
     - 1850 / 1931
   * - ss -40 C
     - 14.1 / 13.9
     - 14.3 / 14.1
     - 2655 / 2813
     - 3511 / 3713
   * - ff 85 C
     - 4.64 / 4.58
     - 4.73 / 4.65
     - 730 / 756
     - 1086 / 1125

The gain at the trip is the first maximum of (x2 - x1) / dv after release
with dv = 1 mV, where the latch starts to load the winning drain. On the
schematic it was 9.77, 20.3 and 5.44 at 0.31 V. The precharge of R24 lowers
it, because the node it releases pulls both latch nodes down a little at
release and the latch PMOS then turn on at a lower drain voltage. The first
decision after the tail comes on now has the same gain as the later ones
within 2 % at every corner. The tail's gate node carries about 2 pF at a
few nanoamperes, so it recovers from the kick of a decision over tens of
microseconds and the tail current depends on the decisions before; in weak
inversion the gain at the trip is gm/Id times the swing and does not depend
on the current.

.. list-table:: Margins and bias, operating-point bench (``benches/comparator/comparator_op.sp``), extracted netlist
   :header-rows: 1

   * - Corner
     - Tail margin at 0.47 V (mV)
     - Pair margin at the trip at 0.30 V (mV)
     - 4 kT/q (mV)
     - Bias branch (nA)
     - Tail in reset (nA)
   * - tt
     - 184
     - 239
     - 103.5
     - 4.78
     - 96.1
   * - ss -40 C
     - 92
     - 223
     - 80.4
     - 2.90
     - 61.7
   * - ff 85 C
     - 276
     - 219
     - 123.5
     - 8.64
     - 131.1

The bias branch current is the whole supply current of a copy that idles
in reset, so it includes the comparator's leakage.

Noise
-----

``benches/comparator/comparator_noise.sp`` holds a copy of the comparator
out of reset with its drains held at 0.15 V and runs .noise from the
differential input to the difference of the held currents. A second copy
released from reset gives the window T from release to the trip, the gain
G at the trip, the drains' swing and current, and from those their
capacitance C. ``benches/comparator/noise_post.py`` integrates the
input-referred density with sinc^2(pi f T), whose noise bandwidth is
1/(2T), and adds the reset switches' kT/C as the hand term 2kT/(C G^2)
(design review, R20). The bench prints both parts.

.. list-table:: Noise (sign-off run started 11:56 UTC, extracted netlist)
   :header-rows: 1

   * - Corner
     - .noise, 0.31 / 0.45 V (uV)
     - Hand kT/C (uV)
     - Total (LSB rms)
   * - tt
     - 97 / 97
     - 27
     - 0.104
   * - ss -40 C
     - 68 / 68
     - 12
     - 0.071
   * - ff 85 C
     - 129 / 130
     - 47
     - 0.142

The extracted drains carry about 220 fF, against 130 fF on the schematic,
so both parts are lower than on the schematic (0.130, 0.089 and 0.188 LSB
in the sign-off run of 10:00 UTC).

Two cross-checks run outside CI, in ``make comparator-noise``
(``benches/comparator/noise_study.py``, about 15 minutes with three jobs),
which writes ``benches/comparator/tables/noise_crosscheck.csv`` with the
digest of the netlist it ran on; ``tests/test_comparator_noise.py`` judges
that table. They run on the schematic, because they check the .noise method
rather than the layout. An input trnoise source sized from the .noise
density at 1 MHz reproduces its hand rms in a static RC case within 5 %,
and an S-curve of the comparator with it (four levels of 200 decisions,
probit fit) gives the .noise figure within 9 %. The second source puts a
noise current across each pair unit and the tail, sized from its gm and Id
at the held operating point. With gamma = n / 2 for weak inversion it
gives 71 to 74 % of the .noise figure, a listed miss; with the kit's noise
factor of 1.85 it agrees within 5 %. ngspice 45 could not be made to repeat
a trnoise sequence, so the S-curves use a seeded copy built as trnoise
builds its noise, and the static check keeps the real source as well.
.noise cannot see the latch's noise, because the latch nodes float in the
held circuit.

.. list-table:: Noise cross-checks on the schematic (``make comparator-noise`` run started 2026-12-25 12:08 UTC, uV at 0.45 V)
   :header-rows: 1

   * - Corner
     - .noise pair
     - Input trnoise S-curve
     - Per-device S-curve, gamma = n / 2
     - Per-device S-curve, kit's factor
   * - tt
     - 127.8
     - 116.7
     - 91.0
     - 126.5
   * - ff 85 C
     - 169.4
     - 160.9
     - 124.9
     - 162.3

Offset and its common-mode dependence
-------------------------------------

``benches/comparator/comparator_offset.sp`` finds each trip point in one
transient. The comparator decides once per period (4.5, 8 and 3 us at tt,
ss -40 C and ff 85 C), and behavioural holds set the input for the next
decision: twelve decisions from 32 mV at 0.45 V, then eight from 1 mV about
that point at 0.31 V. A 100 uV ramp over each decision keeps a decision
that starts microvolts from the trip point from hanging. The bench prints
offset_mv, offset_031_mv and difference_mv; a search with a decision still
open before its last two steps prints none of them, and its sample fails.
The second search resolves 16 uV, so the difference's sigma below is at the
bench's resolution.

.. list-table:: Offset over 30 mismatch samples (sign-off run started 11:56 UTC, extracted netlist)
   :header-rows: 1

   * - Corner
     - Sigma (mV)
     - Mean plus and minus three sigma (mV)
     - Difference 0.31 against 0.45 V, sigma (mV)
   * - tt
     - 1.20
     - -3.39 to 3.80
     - 0.017
   * - ss -40 C
     - 1.12
     - -3.06 to 3.65
     - 0.016
   * - ff 85 C
     - 1.62
     - -4.08 to 5.63
     - 0.024

The kit's mismatch model varies delvto, factuo and the absolute dw and dl,
none of which depends on the source-well voltage, so the difference row
checks the operating point only (design review, R21). It would fail on a
release dump or a pair in triode. A bound by hand for the body-bias term
it cannot see: the dopant part of the threshold mismatch grows with the
depletion width, as (2 phi_F + V_SB)^(1/4). The pair's source sits at
0.57 V at 0.31 V and 0.68 V at 0.45 V (tt), so V_SB is 0.33 and 0.22 V.
With 2 phi_F taken as 0.8 V, the threshold term changes by 2.8 % between
the two, and even if the whole 0.99 mV threshold term of the pair were
dopant-driven, the difference would move by 0.028 mV sigma. That is under a
third of the 0.1 mV target.

The planted fault comparator_input_w_halved (``tests/faults/``) draws every
input unit on the inp side at half width, in the schematic and in the
layout, where all 16 A units of the input pair take the 0.625 um PCell. In
weak inversion it shifts the trip point by ln 2 / (gm/Id), 22.1 mV from the
device-flavour table at tt. The offset bench gives -18.3 mV on the nominal
patched schematic (17 % under, inside the plan's 30 %,
``tests/test_comparator_fault.py``, which also checks the patched layout's
unit widths). ``signoff run`` rebuilds the patched layout and fails the
offset bound row on its extracted netlist: -23.3 to -13.8 mV at tt over 30
samples (sign-off run started 11:56 UTC).

Kickback
--------

Each input of the comparator is a DAC top plate of 5.8 pF that floats
through the conversion. The pair's drains are held at vss in reset and rise
to about 0.40 V by the decision. In the converter the clock feedback control
puts the comparator back in reset soon after the decision, and clock_gen must
do so within 0.3 us (its block description, Rules). The drains then return to
vss and stay there while the DAC settles and the release delay runs. Each
drain reaches its own side's input through the pair's gate-drain overlap and
the other side's input through a neutralisation device, whose source and
drain both sit on that drain.

``benches/comparator/comparator_kickback.sp`` holds four copies of the
comparator, each between two 5.8 pF plates that are charged in reset and
then float. The copies decide 1 mV either way at 0.31 and 0.45 V of common
mode, so that each side wins once and loses once. Each copy has its own
reset, raised 0.3 us after its own decision by a behavioural timer that
starts when either output falls through half the supply, and lowered at the
next release, every 10 us. The bench reads decision 2 from just before its
release to just before the next release. It prints for each plate the net
charge left on it over that cycle (``kick_fc_*``), the resulting step
(``step_lsb_*``, 1 LSB being 5.66 fC on 5.8 pF) and the largest excursion
during the cycle (``excursion_lsb_*``). For each decision it prints the
differential and common-mode steps, the differential charge at the moment
the output crosses half the supply (``decision_dm_lsb_*``) and the delay
from the decision to the reset (``reset_delay_us_*``, 0.300 us at every
corner). A copy that does not decide, or is not back in reset before the
cycle ends, is not measured, so its run prints no figure and fails.

.. list-table:: Kickback bench (``signoff sim`` on the extracted netlist, started 2026-12-25 12:19 UTC), LSB
   :header-rows: 1

   * - Corner
     - Step on a plate, 0.31 / 0.45 V
     - Largest step difference between the plates
     - Step difference between the common modes
     - Differential kick at the decision, inp above / below inn
     - Largest excursion of a plate, 0.31 / 0.45 V
   * - tt
     - -0.0058 / -0.0071
     - 0.00016
     - 0.0014
     - -0.020 / -0.121
     - 4.65 / 4.61
   * - ss -40 C
     - -0.0040 / -0.0028
     - 0.00012
     - 0.0013
     - -0.0012 / -0.174
     - 5.54 / 5.50
   * - ff 85 C
     - -0.019 / -0.033
     - 0.00029
     - 0.013
     - -0.006 / -0.103
     - 3.85 / 3.82

Two rows of our own hold the step differences at every corner on the
extracted netlist, ``comparator_kickback_sides`` and
``comparator_kickback_common_modes``, each at 0.05 LSB. The step difference
between the plates of one decision is a differential error that stays on the
array for the rest of the conversion. The step difference between the common
modes is common to both plates in this bench, but it stands for a
differential step in the first decisions of a conversion, where the two
plates are far apart. Both rows rest on the 0.3 us rule of clock_gen.

The capacitive kick leaves no net charge. Every node of the comparator is
back at its reset voltage at the end of the cycle, so the charge that the
drains pushed onto a plate has been drawn back. The net step comes from
leakage over the cycle, which is now mostly reset with the drains at vss. A
copy of the kit's lv model cards with the gate current switched off
(swigate = 0) gives steps of -0.0022 and -0.0017 LSB at 0.31 and 0.45 V at
tt on the schematic, against -0.0042 and -0.0077 LSB with it (runs of the
same bench outside signoff, 2026-12-25 12:16 and 12:24 UTC). The gate
current of the thin oxide is therefore about half of the step at 0.31 V and
three quarters at 0.45 V.

With the gain bench's timing the comparator sat decided for about 6 us, with
its drains at vdd for about 5.2 us of it, and the gate current of the pair
and the neutralisation devices then set the steps. The step difference
between the common modes was 0.043, 0.0086 and 0.18 LSB at tt, ss -40 C and
ff 85 C on the schematic (``signoff sim`` on the schematic, 2026-12-25
12:08 UTC), over 0.05 LSB at ff 85 C. This is why clock_gen carries the
0.3 us rule.

The extracted wiring adds a differential kick at the decision that the
schematic does not have. On the schematic it is 0.0004 LSB and changes sign
with the decision. On the extracted netlist it has a part of about -0.07 LSB
at tt that keeps its sign, which the extracted capacitances explain. The
extraction couples the inn net 37.5 fF to the two drains together and the
inp net 36.6 fF, and 0.94 fF times the drains' rise of about 0.40 V by the
decision is -0.066 LSB. The part that follows the decision is 0.050, 0.086
and 0.049 LSB at tt, ss -40 C and ff 85 C. The extraction also couples each
input 6.1 and 6.9 fF more to its own side's drain than to the other's, and
the neutralisation devices do not cancel that. This kick has gone by the end
of the cycle and enters no row. Whether part of that coupling repeats the
overlap that the device model already holds is not settled.

Estimate by hand
~~~~~~~~~~~~~~~~

The hand estimate was made once, at tt, against the schematic run with the
gain bench's timing (``signoff sim`` on the schematic, 2026-12-25 12:08 UTC),
where the drains reach vdd and the gate current has time to act. The lv PMOS
card gives an overlap capacitance of 0.44 fF per um of gate edge (oxide
1.97 nm, overlap length 25 nm). Each input sees 20 um of the pair's drain
edge and 2 x 10 um of the neutralisation device's source and drain edges,
8.9 fF to each drain. The drain voltages below are those of the bench at the
decision. The channel term counts the inversion charge of the pair and the
neutralisation device (14 um2 per input) once their channels reach vdd, at
11.4 fF per um2 (the device-flavour note's on-state gate capacitance at
L = 1 um, less the two overlaps) and a threshold of 0.38 V (the
device-flavour study's threshold table at L = 0.5 um). The gate current is
that of the device-flavour note's gate-leakage table in the thesis's reset
state, 4.85 and 13.7 pA for a 5 / 0.5 um device at 0.45 and 0.31 V, or 1.94
and 5.46 pA per um2, for about 5.2 us with the drains at vdd.

.. list-table:: Charge into one plate at tt, 0.45 V (0.31 V in brackets), fC
   :header-rows: 1

   * - Phase
     - Hand
     - Bench
   * - release to the decision, drains from vss to 0.41 and 0.40 V
     - 7.2 (7.2)
     - 6.1 (6.3)
   * - decision to vdd, drain and source overlaps and the channels
     - 21.7 (45.0)
     - 18.7 (34.0)
   * - largest excursion
     - 28.8 (52.2)
     - 24.7 (40.3)
   * - differential at the decision, without neutralisation devices
     - 0.13
     - 0.14
   * - differential at the decision, with them
     - 0
     - 0.0022
   * - net over the cycle, gate current
     - 0.14 (0.40)
     - 0.12 (0.36)

Every figure has the bench's sign, and apart from the cancelled term the
hand figures are 0.93 to 1.32 times the bench's. The hand overlap is the
card's full value, which the model lowers where the drain is below the
gate, so the first phase comes out high. The channel term uses the
strong-inversion charge only 70 mV above the threshold at 0.45 V, and the
bench's figure at 0.31 V is 24 % under the hand one. The differential
figure without neutralisation devices is 8.9 fF times the 15 mV between the
drains at the decision, against a copy of the schematic with xn3 and xn4
removed.

Neutralisation size
~~~~~~~~~~~~~~~~~~~

The pair's drain edge and the neutralisation device's two edges are both
20 um long, so the overlaps cancel, and the neutralisation device's channel
stays off until its drain passes the input by a threshold, which is after
the decision. A sweep of xn3 and xn4 in steps of 1.25 um puts the
cancellation at about 10.2 um, and the 10 um devices leave 0.0004 to
0.0007 LSB at the decision, against 0.025 to 0.050 LSB without them. No
size mended the long wait of the gain bench's timing. The neutralisation
devices leak as the pair does, so the step difference between the common
modes at ff 85 C rose from 0.13 LSB without them to 0.18 LSB at 10 um and
0.22 LSB at 20 um. It was the time spent decided that leaked, and the 0.3 us
reset brings the figure to 0.013 LSB at ff 85 C on the extracted netlist.
The sweep, the copies of the cards without gate current and the schematic
runs above are runs of the same bench outside signoff on the schematic,
2026-12-25 11:54 to 12:24 UTC.

Against the thesis
~~~~~~~~~~~~~~~~~~

The thesis Ultra-Low Power SAR-ADC in 28nm CMOS Technology (section 4.8,
Comparator) takes this topology from its reference [39], which claims a
kickback 23 times lower than that of the conventional dynamic comparator,
because the regenerative nodes swing only between VDD/2 and VDD rather than
from rail to rail. It says that the neutralisation devices N3 and N4 have a
moderate effect. Our reset holds the pair's drains at vss (design review,
R18), so they swing from vss, and the largest excursion of a plate during a
cycle is 3.8 to 5.5 LSB on the extracted netlist. The reduced swing is therefore not ours.
On the schematic the neutralisation devices do the work instead, and they
cut the kick at the decision about 65 times at tt. Until the decision the
pair is saturated and the neutralisation device's channel is off, so the
input sees overlaps alone from both. On the extracted netlist the part of
the kick at the decision that follows the decision, 0.049 to 0.086 LSB, is
as large as the schematic's kick without neutralisation devices.

Timing and power
----------------

Ten decisions take 59.8 us at ss -40 C by the sizing code's count on the
extracted netlist: each decision (3.7 us), its reset (0.5 us), the
common-source slewing (0.3 us) and a release delay of 1.7 us for the DAC's
256-unit step to settle to 0.25 LSB through a 1 um hv driver. The plan's
budget is 100 us.

The tail runs at 62 to 131 nA and the bias branch at 2.9 to 8.6 nA over the
corners, twice the schematic's tail before extraction (R23). The energy
per decision measured by the gain bench is 436 to 1353 fJ (datasheet),
against 145 to 217 fJ by the sizing code's count of the drains, the tail
during the decision and the outputs. The gap has two parts. In the gain
bench the comparator waits decided for about 5 us, and the tail charges
both drains, the common source and the winning latch node to vdd (about
264 fC at tt). The output chain draws crowbar current while the latch node
rises at the tail's slow rate (87 fC at tt, 513 fC at ff 85 C). In the
converter the comparator goes back to reset soon after its decision (the
kickback rows assume 0.3 us), which removes most of the first part. At
1 kS/s the bench's figures give 6.1 nW at tt and 13.5 nW at ff 85 C for
the decisions and 4.3 and 7.8 nW for the bias, over the plan's budget lines
of 0.5 nW and 2 to 5 nW but about a fifth of the 100 nW limit at ff 85 C.

The extracted netlist gives one neutralisation unit on each drain a source
of 26.5 um2 and 340 um. ``benches/comparator/diffusion.py`` measures the
diffusion that the layout joins to each net with the klayout module: x1 and
x2 carry 14.0 um2 and 106 um as drawn, against 37.1 um2 and 421 um in the
netlist, while cs, where no device has its source and drain on the same
net, comes out as drawn. The extra junction makes the extracted comparator
slower and quieter than the drawn one: with the drains as drawn the
decision at tt is 12 % faster (1.63 against 1.85 us), the energy 10 %
lower and the noise at ff 85 C 0.150 against 0.142 LSB (the gain and noise
benches run outside signoff on a copy of the 11:56 run's netlist,
2026-12-25 12:12 and 12:41 UTC). The rows are judged
on signoff's netlist as it stands; the overcount is the pending tool row
``mouldkit:check:pex_shared_diffusion``, and a unit test holds the noise row
on a copy with the drains as drawn in its place.

Corner crossings
----------------

The specification's corners are tt 27 C, ss -40 C with the passives at
wcs and ff 85 C with the passives at bcs, all at 0.9 V. ``make
comparator-crossings`` (``benches/comparator/crossings.py``, outside CI)
runs the operating-point and gain benches on the extracted netlist at 20
crossings of process, temperature, passives and supply. The passives do
not move the comparator, which holds only MOS devices. Every crossing at
0.9 and 0.99 V passes. At 0.6 V, the specification's stretch supply, and
at 0.81 V and ss -40 C the comparator fails, and no size mends it (design
review, R27): the reference is an hv PMOS with its gate at vss, so the
bias falls about 16 times from 0.9 to 0.6 V at tt, and at ss -40 C the hv
reset switches can't turn on at 0.6 V. These cases are listed, and the row
``mouldkit:study:crossings`` stays pending.

.. include:: comparator_crossings.inc

What is not done
----------------

- The per-device S-curve with gamma = n / 2 misses the .noise figure by 26
  to 29 % and is listed; the latch's own noise is in no figure (Noise,
  above).
- The sizing code's offset prediction is 1.31 to 1.35 times the Monte
  Carlo at tt and ff 85 C on the extracted netlist, outside the plan's
  25 %, and its noise count takes the drains' capacitance from the device
  tables without the wiring. Both are listed misses.
- The comparator fails at 0.6 V and at 0.81 V and ss -40 C (Corner
  crossings).
- The energy per decision and the bias are over the plan's budget lines
  (Timing and power).
- The layout-rule script judges only the library's matched groups, so the
  comparator's own rows of switches and inverters are not held to
  symmetry by it; a reset switch drawn twice as wide as its mirror passes
  (a listed miss).
- signoff's extraction overcounts the drains' diffusion (Timing and
  power), a pending tool row.
