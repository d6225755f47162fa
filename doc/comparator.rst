Comparator
==========

The comparator is a dynamic latched comparator with an lv PMOS input pair
fed by a biased tail. In reset the tail current flows through the pair into
hv NMOS switches that hold the pair's drains at vss, and the latch nodes are
held at vss as well, so both outputs are high. When reset falls, the pair's
currents charge its two drains, each loaded by about 130 fF, until the
higher drain turns on the latch PMOS whose source it is. The latch then
pulls the other side's node to vss, and the winning node follows its drain
up. Each latch node drives an lv inverter and two hv inverters; inp above
inn makes outn fall. The schematic is ``blocks/comparator/comparator.spice``
and its block description is ``blocks/comparator/README.md``. The layout is
not drawn yet, so every row below is held on the schematic.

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
     - lv PMOS, 4 units of 5 / 0.5 (ng 4) per side, wells at vdd
     - 20 um per side at about 16 nA per side sits inside the pair window
       of the device-flavour note at every corner; the threshold term of the
       offset is 0.99 mV
   * - tail and its diode
     - lv PMOS 72 / 4 (36 units of the 2 / 4 diode)
     - long, so its current hardly moves with the common source
   * - bias reference
     - hv PMOS 0.15 / 300 with its gate at vss, hv NMOS diode 4 / 4 and
       mirror 6 / 4
     - a few nA with no resistor; the current rises from ss to ff, which is
       the sense both margins want
   * - idle switch
     - lv PMOS 1 / 0.13
     - in series with the tail; at 16 nA per side it drops millivolts
   * - integration capacitors
     - lv PMOS 9 / 1 (ng 2), gate on the drain, source, drain and well at
       vdd
     - sized for the noise at ff 85 C
   * - neutralisation devices
     - lv PMOS 10 / 0.13 (ng 8) from each drain to the other input
     - the thesis's N3 and N4, of the input device's oxide
   * - latch
     - lv PMOS 1 / 0.5 (sources on the drains), lv NMOS 1 / 0.5
     - the thesis's P5, P6, N1 and N2
   * - reset switches
     - hv NMOS 0.3 / 0.45 on both drains and both latch nodes
     - leak picoamps at ff 85 C, where an lv switch would leak 4 % of the
       integration current
   * - first inverter
     - lv NMOS 1 / 0.5 with an hv NMOS footer 1 / 0.45, lv PMOS 0.15 / 0.5
     - its NMOS matches the latch NMOS, so it sees the winning node as soon
       as the latch does; the footer, off in reset, stops its leakage
   * - output inverters
     - hv PMOS 1 / 0.4, hv NMOS 0.6 / 0.45, two per side
     - the thesis's buffers, plain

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
- The first inverter is lv, with an NMOS matched to the latch NMOS. The
  winning node rises only as fast as the pair charges its drain, and with an
  hv first inverter, whose threshold is above 0.6 V at ss -40 C, it had to
  follow the drain most of the way to the common source; some mismatch
  samples at tt had not decided 3.5 us after release.

Sizing against the benches
--------------------------

``blocks/comparator/sizing.py`` (``make sizing``, part of ``make test``)
reads the device-flavour tables, the kit's mismatch coefficients and the
figures of the last ``signoff run signoff/sar_adc.toml``, simulates the gain
bench at the three corners with ``signoff sim``, and prints its predictions
beside the measured figures. It exits non-zero when a target is missed and
names it. The sizes are held in its ``DESIGN`` table and checked against the
netlist by ``tests/test_comparator_sizing.py``; nothing writes the netlist.
The figures below are from the sign-off run of 2026-12-25 at 10:00 UTC and
``make sizing`` at 09:49 UTC, both on the schematic with ngspice 45.

.. list-table:: Targets, at the worst corner and common mode
   :header-rows: 1

   * - Quantity
     - Target
     - Predicted
     - Measured
     - Specification
   * - offset sigma
     - 2.5 mV
     - 1.95 mV (ff 85 C)
     - 1.67 mV (ff 85 C, 30 samples)
     - 5 mV
   * - offset mean plus and minus three sigma
     -
     -
     - -4.76 to 5.24 mV (ff 85 C)
     - within 15 mV
   * - input-referred noise
     - 0.2 LSB rms
     - 0.167 LSB (ff 85 C)
     - 0.188 LSB (ff 85 C, 0.45 V)
     - 0.3 LSB
   * - offset difference, 0.31 against 0.45 V
     - 0.1 mV sigma
     - 0.029 mV (ff 85 C)
     - 0.022 mV (ff 85 C, 30 samples)
     -
   * - tail margin at 0.47 V beyond 4 kT/q
     - 0
     - 27.1 mV (ss -40 C)
     - 26.8 mV (ss -40 C)
     -
   * - pair margin at the trip at 0.30 V beyond 4 kT/q
     - 0
     - 77.9 mV (tt)
     - 101.9 mV (ff 85 C)
     -
   * - ten decisions at ss -40 C
     - under 100 us
     - 57.8 us
     -
     -

The offset prediction is the pair's threshold and current-factor terms and
the latch's threshold terms referred through the measured gain at the trip.
It lies within 18 % of the Monte Carlo sigma at every corner (1.17, 0.99
and 1.16 times), inside the plan's 25 %.

The noise prediction is 0.83 to 0.89 times the bench's figure, inside the
plan's 25 %. It counts the pair's shot noise, 2qI per device times the
thermal-noise factor of the kit's lv PMOS card (fnto = 1.85, which .noise
applies to the channel noise as well), over the noise bandwidth 1/(2T) of a
window T = C V_trip / I, and adds the reset kT/C. Its window is about 30 %
longer than the bench's, because the table's latch threshold is above the
real trip and its capacitance above the bench's; at the bench's own window
the pair term is within 4 % of the bench's (119 against 124 uV at tt and
0.45 V).

.. list-table:: Gain bench (``benches/comparator/comparator_gain.sp``)
   :header-rows: 1

   * - Corner
     - Gain at the trip, 0.31 / 0.45 V
     - First decision after the tail comes on
     - Release to trip (ns)
     - Release to output (ns)
   * - tt
     - 9.77 / 9.63
     - 9.61 / 9.46
     - 1385 / 1499
     - 1678 / 1815
   * - ss -40 C
     - 20.3 / 19.9
     - 17.9 / 17.5
     - 2834 / 3170
     - 3126 / 3503
   * - ff 85 C
     - 5.44 / 5.34
     - 5.53 / 5.41
     - 714 / 757
     - 1000 / 1066

The gain at the trip is the first maximum of (x2 - x1) / dv after release
with dv = 1 mV, where the latch starts to load the winning drain. The noise
bench measures its own window in a copy that starts from the tail's steady
state (1778 ns at tt), while the gain bench's second decision follows a
decision 10 us earlier (1499 ns at tt). The tail's gate node carries about
2 pF at under a nanoampere, so it recovers from the kick of a decision over
tens of microseconds and the tail current depends on the decisions before.
In weak inversion the gain at the trip is gm/Id times the swing and does
not depend on the current, which the two benches confirm (9.6 and 9.2 at
tt).

.. list-table:: Margins and bias, operating-point bench (``benches/comparator/comparator_op.sp``)
   :header-rows: 1

   * - Corner
     - Tail margin at 0.47 V (mV)
     - Pair margin at the trip at 0.30 V (mV)
     - 4 kT/q (mV)
     - Bias branch (nA)
     - Tail in reset (nA)
   * - tt
     - 204
     - 224
     - 103.5
     - 2.68
     - 47.3
   * - ss -40 C
     - 107
     - 222
     - 80.4
     - 1.54
     - 30.9
   * - ff 85 C
     - 300
     - 225
     - 123.5
     - 7.50
     - 63.6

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

.. list-table:: Noise (sign-off run, 10:00 UTC)
   :header-rows: 1

   * - Corner
     - .noise, 0.31 / 0.45 V (uV)
     - Hand kT/C (uV)
     - Total (LSB rms)
   * - tt
     - 123 / 124
     - 27
     - 0.130
   * - ss -40 C
     - 85 / 86
     - 12
     - 0.089
   * - ff 85 C
     - 174 / 176
     - 52
     - 0.188

Two cross-checks run outside CI, in ``make comparator-noise``
(``benches/comparator/noise_study.py``, about 15 minutes with two jobs),
which writes ``benches/comparator/tables/noise_crosscheck.csv`` with the
digest of the netlist it ran on; ``tests/test_comparator_noise.py`` judges
that table. An input trnoise source sized from the .noise density at 1 MHz
reproduces its hand rms in a static RC case within 3 %, and an S-curve of the
comparator with it (four levels of 200 decisions, probit fit) gives the
.noise figure within 7 %. The second source puts a noise current across
each pair unit and the tail, sized from its gm and Id at the held operating
point. With gamma = n / 2 for weak inversion it gives 64 to 69 % of the
.noise figure, a listed miss; with the kit's noise factor of 1.85 it agrees
within 8 %. ngspice 45 could not be made to repeat a trnoise sequence, so the
S-curves use a seeded copy built as trnoise builds its noise, and the
static check keeps the real source as well. .noise cannot see the latch's
noise, because the latch nodes float in the held circuit.

.. list-table:: Noise cross-checks (``make comparator-noise`` run started 2026-12-25 10:13 UTC, uV at 0.45 V)
   :header-rows: 1

   * - Corner
     - .noise pair
     - Input trnoise S-curve
     - Per-device S-curve, gamma = n / 2
     - Per-device S-curve, kit's factor
   * - tt
     - 123.8
     - 115.4
     - 79.3
     - 113.7
   * - ff 85 C
     - 176.0
     - 168.5
     - 122.0
     - 171.3

Offset and its common-mode dependence
-------------------------------------

``benches/comparator/comparator_offset.sp`` finds each trip point in one
transient. The comparator decides once per period (4, 8 and 3 us at tt,
ss -40 C and ff 85 C), and behavioural holds set the input for the next
decision: twelve decisions from 32 mV at 0.45 V, then eight from 1 mV about
that point at 0.31 V. A 100 uV ramp over each decision keeps a decision
that starts microvolts from the trip point from hanging. The bench prints
offset_mv, offset_031_mv and difference_mv; a search with a decision still
open before its last two steps prints none of them, and its sample fails.

.. list-table:: Offset over 30 mismatch samples (sign-off run, 10:00 UTC)
   :header-rows: 1

   * - Corner
     - Sigma (mV)
     - Mean plus and minus three sigma (mV)
     - Difference 0.31 against 0.45 V, sigma (mV)
   * - tt
     - 1.16
     - -3.32 to 3.65
     - 0.019
   * - ss -40 C
     - 1.09
     - -3.18 to 3.37
     - 0.015
   * - ff 85 C
     - 1.67
     - -4.76 to 5.24
     - 0.022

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
input unit on the inp side at half width. In weak inversion it shifts the
trip point by ln 2 / (gm/Id), 22.1 mV from the device-flavour table at tt.
The offset bench gives -18.3 mV on the nominal schematic (17 % under, inside
the plan's 30 %, ``tests/test_comparator_fault.py``), and ``signoff run``
fails the offset bound row with the fault planted.

Timing and power
----------------

Ten decisions take 57.8 us at ss -40 C by the sizing code's count: each
decision (3.5 us), its reset (0.5 us), the common-source slewing (0.6 us)
and a release delay of 1.7 us for the DAC's 256-unit step to settle to
0.25 LSB through a 1 um hv driver. The plan's budget is 100 us.

The tail runs at 31 to 64 nA and the bias branch at 1.5 to 7.5 nA over the
corners, a spread of 2.1 and 4.9 times. Each decision draws 77 to 137 fJ
from vdd, mostly to charge the drains and to feed the tail during the
decision. Both are over the plan's budget lines (about 50 fJ per decision,
and 2 nW at tt and 5 nW at ff 85 C for the bias), because the drains are
loaded for the noise at ff 85 C and the tail is larger than the plan's 10
to 20 nA to keep a decision at ss -40 C under 4 us. By the sizing code's
lines the comparator still takes about 5 nW at tt and 10 nW at ff 85 C of
the 100 nW limit.

What is not done
----------------

- The layout, its extraction and the kickback onto the top plates are the
  next step; until then every row is held on the schematic.
- The per-device S-curve with gamma = n / 2 misses the .noise figure by 28
  to 36 % and is listed; the latch's own noise is in no figure (Noise,
  above).
