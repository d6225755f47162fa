CI time
=======

CI must finish within 60 minutes on a two-core machine, and we keep it near
45 minutes. The long poles are the transistor-level transients of the whole
ADC, the extraction of its 2,000 unit capacitors and the planted faults,
which extract and simulate again. The ADC does not exist yet, so we measure
these stages on a stand-in of its size and project the benches of the plan
from those figures. Measured figures and projections are kept in separate
tables, and every figure names the run that made it.

As it stands, the projection is 145 minutes on two cores, well over the
limit. The dynamic bench alone takes 208 CPU-minutes. The sections below
give the figures behind this and the share of each bench. The short form of
the dynamic bench, which the design review asks for, takes 31 to 35 minutes
on two cores at the stand-in's cost per conversion, against its 26-minute
budget (see Conversion-only runs).

Stand-in
--------

``benches/standin/make_standin.py transient`` writes a netlist of 451
sg13_hv_nmos and sg13_hv_pmos devices (PSP 103) and 2,000 cap_cmim units of
2 x 2 um, and the decks that run it. Each side has a binary array of 1, 2,
4 ... 256 and 489 units (1,000 units), whose bottom plates are driven by
two-stage drivers from a ten-bit Johnson counter of C2MOS flip-flops.
Successive bits switch in opposite directions, so each top plate swings
around 0.45 V as in a SAR and stays inside the rails. Switches reset the top
plates between conversions, and an hv latch clocked through a 40-inverter
delay line compares them. Each 1 ms period holds one conversion of ten 5 us
bit cycles and is idle for the remaining 948 us, as the ADC is. Two trnoise
sources of 0.2 mV rms in series with the latch inputs stand for the
comparator noise.

Every deck runs with these settings:

- gear integration, reltol at 1e-4, a 1 Tohm shunt and 0.1 fF on every
  node (see Convergence)
- every stimulus edge 0.35 us after a whole microsecond, clear of both
  trnoise grids
- a step ceiling of 1 us
- only the four measured nodes saved
- one thread per ngspice run (``OMP_NUM_THREADS=1`` and ``set
  num_threads=1``) and ``rndseed=1``

A run counts only if it shows no ngspice error, holds at least tstop / tmax
accepted timepoints, and prints the tenth rising edge of the latch clock,
the first latch decision and the last fall of the largest plate, which must
lie in the last simulated period. ``benches/standin/measure.py`` refuses
any other run, and its parsers are tested in
``tests/test_standin_measure.py``.

``make_standin.py layout`` writes mim_standin, 50 x 40 units of the kit's
cmim PCell (2 x 2 um) on a 4 um pitch. Metal5 rows on a spine join the
bottom plates and TopMetal1 columns on a bar join the top plates. The cell
has no dummy ring and no shield.

Measured stages
---------------

Our own runs were made on 2026-12-25 (UTC) on this 8-core machine, two
ngspice runs at a time, each on one thread, with ngspice 45 and the kit's
corner libraries. A repeat of ff_hot_nt1u ran beside the first two runs.
``make ci-time`` repeats them.

.. list-table:: Measured stages
   :header-rows: 1

   * - Stage
     - Run
     - Wall
     - CPU
   * - Virtual environment
     - ``bash .ci/run`` on a clean clone, 2026-12-24
     - 13 s
     - not measured
   * - Layouts and netlists
     - ``bash .ci/run`` on a clean clone, 2026-12-24
     - 2 s
     - not measured
   * - Primitives sign-off
     - ``bash .ci/run`` on a clean clone, 2026-12-24, and ``time signoff run
       signoff/primitives.toml`` in the work tree
     - 8 s
     - 57 s
   * - Unit tests, with the pair Monte Carlo gate (200 samples at 3 corners)
     - ``bash .ci/run`` on a clean clone, 2026-12-24, and ``time pytest -q
       tests`` in the work tree
     - 75 s
     - 259 s
   * - Stand-in transients, six runs
     - ``measure.py transient``, 00:10 to 00:30
     - 19.4 min
     - 32.4 min
   * - Extraction of mim_standin with "c"
     - ``measure.py extract``, which runs ``signoff extract -j 1``, 00:32
     - 1.8 s
     - 2.5 s
   * - Extraction of cap_array_7bit (187 units) with "c"
     - ``make cap-array-adc``, 2026-12-25 03:54
     - 1.2 s
     - 1.9 s
   * - Extraction of cap_array_adc (2,106 units, both sides of the DAC) with "c"
     - ``make cap-array-adc``, 2026-12-25 03:54
     - 2.2 s
     - 2.9 s

Held to two cores (``taskset -c 0,1 bash .ci/run`` on a clean clone,
2026-12-25, before the capacitor arrays), the whole CI run took 214 s: 16 s
for the virtual environment, 3 s for the layouts, 29 s for the primitives
sign-off and 161 s for the unit tests. The projection below takes 0.5 and
2.0 minutes for the last two. With the two capacitor arrays, their ratio
rows and the 200-sample comparison of their sigma, the same two-core run
(2026-12-25, 04:05 UTC) took 348 s: 18 s for the virtual environment, 3 s
for the layouts, 48 s for the primitives sign-off and 273 s for the unit
tests. With the current mirrors, their rows and 200-sample comparison, and
the rule measurements added as well, it took 475 s (2026-12-25, 04:52 UTC):
16 s for the virtual environment, 3 s for the layouts, 81 s for the
primitives sign-off, 2 s for the layout rules and their measurements, and
369 s for the unit tests. The projection has not been rerun with these
figures, which add about 5 minutes to it.

The unit tests then moved the Monte Carlo comparisons with the hand sigmas
at ss_cold and ff_hot to ``make mc`` and keep tt, and they gained the
cases of the library's names, arguments, writes, rule checks and API page.
The same two-core run (``taskset -c 0,1 bash .ci/run`` on a clean clone
with an empty HOME, 2026-12-25, 07:01 UTC) took 219 s: 11 s for the
virtual environment, 3 s for the layouts, 59 s for the primitives sign-off,
2 s for the layout rules and their measurements, and 139 s for the unit
tests (1365 passed, 8 listed misses), against the 180 s that the unit tests
may take. ``make mc`` took 196 s on two cores in a clean clone of its own
branch, before the other parts of that change were merged.

The comparator added its benches to the sar_adc sign-off and ``make
sizing`` to ``make test``. The same two-core run (``taskset -c 0,1 bash
.ci/run`` on a clean clone with an empty HOME, 2026-12-25, 10:26 to
10:37 UTC) took 664 s: 15 s for the virtual environment, 3 s for the
layouts, 73 s for the primitives sign-off, 363 s for the sar_adc sign-off,
2 s for the layout rules, 8 s for ``make sizing`` and 193 s for the unit
tests (1635 passed, 14 listed misses). Of the sar_adc sign-off, 287 s are
the rows and 76 s the planted fault comparator_input_w_halved. Nearly all of
it is the offset bench: 90 mismatch runs (30 samples at each of three
corners), each two searches of 12 and 8 decisions at one decision per 3 to
8 us, and the fault's 30 runs at tt. The comparator therefore adds about
6.2 minutes on two cores against the plan's 3, a miss we keep in sight: the
whole CI run is 11 minutes today, and the plan's 60 minutes still has to
take the dynamic bench, the power and linearity benches and the other
fault.

The comparator's layout moved its rows onto the extracted netlist, and the
sign-off gained the gain bench (for the datasheet's stretch rows), the
balance and kickback benches and the fault's rebuild of the layout. The
same two-core run (``taskset -c 0,1 bash .ci/run`` on a clean clone of
commit 980d85a with an empty HOME, 2026-12-25, 12:31 to 13:03 UTC) took
1867 s: 10 s for the virtual environment, 5 s for the layouts, 52 s for the
primitives sign-off, 1630 s for the sar_adc sign-off, 2 s for the layout
rules, under 1 s for ``make sizing`` and 163 s for the unit tests. That
run's unit stage failed on the README's table of listed misses, which the
commit had left out; the commit after it holds the table, and its clean
run is the closing one of the comparator's layout issue.

.. list-table:: The comparator's stages in that run (two cores)
   :header-rows: 1

   * - Stage
     - Runs
     - ngspice time summed over the runs (s)
     - Wall time (s)
   * - offset bench, 30 samples at each of three corners
     - 90
     - 2039
     - 1038
   * - kickback bench, four copies a corner
     - 3
     - 481
     - 290
   * - gain bench
     - 3
     - 44
     - 44
   * - noise bench
     - 3
     - 31
     - 20
   * - operating-point bench
     - 3
     - 28
     - 19
   * - balance bench (no corner)
     - 3
     - 1
     - 1
   * - drc, lvs and pex of the comparator
     -
     -
     - 10
   * - the planted fault, rebuilt and 30 samples at tt
     - 30
     -
     - 289

The comparator therefore takes about 27 minutes of the two-core run,
against the plan's 3 minutes for its benches and its share of the 10
minutes for the two simulated faults. The whole CI run is 31 minutes and
within the 60-minute limit today, but the dynamic bench's 26 minutes no
longer fit beside it. The offset bench's 90 runs on the extracted netlist
take three quarters of the comparator's time, the slow corner's longer
period and tighter tolerance the most, and the kickback bench's four
24 us transients a corner come next. Both are the places to cut before the
dynamic bench is added; no count of samples or corners may be cut.

.. list-table:: Stand-in transients (``measure.py transient``)
   :header-rows: 1

   * - Run
     - Corner
     - trnoise NT
     - Simulated
     - Accepted timepoints
     - Newton iterations
     - Transient CPU
     - ms per timepoint
     - ms per iteration
   * - tt_quiet
     - tt
     - off
     - 2 ms
     - 9,503
     - 46,624
     - 199.1 s
     - 20.9
     - 4.27
   * - tt_nt1u
     - tt
     - 1 us
     - 2 ms
     - 16,431
     - 60,414
     - 243.9 s
     - 14.8
     - 4.04
   * - tt_nt100n
     - tt
     - 100 ns
     - 1 ms
     - 47,702
     - 109,138
     - 451.1 s
     - 9.5
     - 4.13
   * - ss_cold_nt1u
     - ss_cold
     - 1 us
     - 2 ms
     - 16,146
     - 62,788
     - 228.8 s
     - 14.2
     - 3.64
   * - ff_hot_nt1u
     - ff_hot
     - 1 us
     - 2 ms
     - 16,675
     - 68,095
     - 281.9 s
     - 16.9
     - 4.14
   * - tt_nt1u_4m
     - tt
     - 1 us
     - 4 ms
     - 32,949
     - 121,037
     - 479.3 s
     - 14.5
     - 3.96

Transient CPU is ngspice's own transient time. Parse and operating point
take another 10.4 s of process CPU per run (tt_nt1u). The tt_nt100n run
covers one period only, to keep it near 8 CPU-minutes.

The cost of a timepoint depends on what happens at it. The quiet run needs
4.9 iterations per timepoint, while each trnoise step adds about 3.5
timepoints at NT = 1 us (4.3 at 100 ns) of about 2 iterations each. The
cost of an iteration hardly moves (3.6 to 4.3 ms at every corner and
setting). At NT = 1 us, one simulated period costs 122 s of CPU at tt,
114 s at ss_cold and 141 s at ff_hot.

Two figures check the ms per timepoint:

- The 4 ms run adds 16,518 timepoints to the 2 ms run at 14.36 ms of
  process CPU each (from the kernel's accounting of the ngspice process),
  against 14.84 ms from ngspice's own clock. ``measure.py`` fails if the
  two differ by more than a factor of 1.5.
- The design review found 9 to 17 ms per timepoint. We measure 14.2 to
  16.9 ms at NT = 1 us over the three corners, so the two agree. A factor
  of two either way (under 8.5 or over 28 ms) would have shown.

The timepoint count does not agree as well. The review's 286,000 timepoints
for 65 conversions are 4,400 per period, while the stand-in takes 8,073 to
8,338 per period at NT = 1 us. Most of the difference is the tighter
reltol. An earlier version of the tt_nt1u deck at the default reltol took
5,470 per period (a ``measure.py transient`` run on 2026-12-24, which then
stopped at ff_hot). The rest may be the stand-in's own activity, because
its latch clock passes through 40 inverters twice in every bit cycle, which
the ADC's release delay may not. The first transient of the extracted
sar_adc will settle this, and this table is updated then.

Extraction is not a long pole. The real capacitor array, with its dummy
ring, TopMetal1 mesh, TopMetal2 shield and Metal4 plane, takes about as long
as the stand-in's bare array: ``make cap-array-adc`` builds both sides of the
DAC at full size (2,106 units with rings and spares) and ``signoff extract
-j 1`` extracts them in 2.2 s of wall time, as the table above gives. ``signoff extract`` took 1.8 s of wall time
for the 2,000 units with "c" and wrote all 2,000 cap_cmim. One-off runs of
the same command on copies of the configuration under build/ gave 3.3 s
with "rc", and 2.0 s ("c") or 2.9 s ("rc") on a copy of the cell with a
TopMetal2 plane over it. The "rc" netlist holds 4,168 resistors, which add
about as many nodes to every transient.

Projection
----------

The projection is ``measure.py project``, which reads the two tables above.
Nothing in it was run as a bench, because no bench of sar_adc exists yet.
It assumes the following:

- Every run of the whole ADC costs the stand-in's setup (10.4 s) plus its
  CPU per simulated period at the corner.
- The dynamic bench simulates 33 periods (the 32-conversion record and one
  lead-in period) at NT = 1 us at each corner.
- The power bench simulates three periods at each corner at 0.9 V and again
  at 0.6 V, at tt_quiet's cost scaled by the corner's NT = 1 us run.
- The linearity bench makes one operating point and small-signal run of the
  whole ADC per sample, 30 samples at each corner.
- The comparator offset search takes 12 steps (60 mV down to 0.015 mV) per
  sample, 30 samples at each corner. Each step costs 0.4 s, the CPU per
  sample of today's pair Monte Carlo. The noise bench is one such run per
  corner.
- The array is extracted once in sar_adc, and each of the two simulated
  faults extracts again, each time at mim_standin's 2.5 s. The MSB-unit
  fault reruns the linearity bench and the comparator fault reruns the
  offset bench. The two ring faults only run the layout-rule script.
- Runs are spread over the two cores longest first. Make stages never run
  side by side.

.. list-table:: Benches, projected
   :header-rows: 1

   * - Bench
     - Runs
     - CPU-min
     - Longest run (min)
   * - dynamic
     - 3
     - 208.0 (tt 67.3, ss_cold 63.1, ff_hot 77.7)
     - 77.7
   * - power
     - 6
     - 31.8
     - 5.9
   * - linearity
     - 90
     - 15.6
     - 0.2
   * - comparator_offset
     - 90
     - 7.2
     - 0.1
   * - comparator_noise
     - 3
     - under 0.1
     - under 0.1

.. list-table:: CI stages on two cores, projected
   :header-rows: 1

   * - Stage
     - CPU-min
     - Wall (min)
   * - make build
     - 0.1
     - 0.1
   * - signoff run signoff/primitives.toml (57 s of CPU, shared over two cores)
     - 1.0
     - 0.5
   * - signoff run signoff/sar_adc.toml
     - 262.8
     - 131.4
   * - fault msb_unit_removed
     - 15.7
     - 7.9
   * - fault comparator_input_w_halved
     - 7.2
     - 3.6
   * - unit tests (tests/test_mismatch.py)
     - 4.0
     - 2.0
   * - Total
     -
     - 145.4

On the same figures, the review's 65-conversion record at three corners
would take 260 minutes on two cores, against the 93 minutes that the review
estimated.

What this means
---------------

Without the dynamic bench, the stages above already take about 41 minutes on
two cores. The power bench is the next largest item, at 16 minutes of wall
time. Near 45 minutes, the dynamic bench therefore has a few minutes left,
while one 33-period record costs 63 to 78 CPU-minutes at a single corner.
The 32-conversion record at three corners cannot fit, whatever the trnoise
bandwidth. Turning trnoise off saves only a fifth of the cost per period
(100 s against 122 s at tt).

The choice between a shorter or single-corner dynamic bench in CI and a
different split between CI and ``make mc`` belongs to the plan, once the
first transient of the real ADC has replaced the stand-in's figures.
``make ci-time`` fails while the projected total is over 60 minutes.

Conversion-only runs
--------------------

Finding R15 of the design review replaced the 32-conversion record with a
short form of 16 conversions per corner, each its own transient from the
operating point. ``make_standin.py conversion`` writes the decks that
measure one such conversion on the stand-in. Each deck runs 56 us, from the
operating point through the ten bit cycles and the reset of the plates at
52.35 us, with trnoise at NT = 1 us and the settings of the decks above.
Six decks run at reltol 1e-4 at the three corners, once with the stand-in's
40-stage delay line and once with a second netlist whose line has 4 stages
(379 devices). Two more decks repeat tt at reltol 1e-3. Every deck saves
nine nodes and reads four bottom plates (botp0, botn0, botp9 and botn9) and
both top plates at 52.0 us. That is 1.65 us after the last bit edge, when
the plates have settled, and 0.35 us ahead of the reset. In a copy of the
tt_nt1u deck edited to stop at 56 us and save eleven nodes (2026-12-25),
the top plates reached their final values within 0.1 us of the last bit
edge and then drifted by at most 0.24 mV per us until the reset.

``measure.py conversion`` runs the eight decks two at a time, prints a table
and writes build/standin/conversion.csv. It refuses a run under the rules of
the Stand-in section, and also a run whose tenth latch clock comes after the
reading or whose largest plate is reset before it. Setup is the process CPU
less ngspice's transient time, as in the projection.

We made four runs on 2026-12-25 (UTC) with ngspice 45, each ngspice run on
one thread.

.. list-table:: Conversion runs
   :header-rows: 1

   * - Run
     - Command
     - Time (UTC)
   * - 1
     - ``measure.py conversion``
     - 03:35 to 03:39
   * - 2
     - ``measure.py conversion --out build/standin_repeat``
     - 03:39 to 03:43
   * - 3
     - ``measure.py conversion``
     - 03:46 to 03:50
   * - 4
     - ``measure.py conversion conv_tt_dl40 conv_tt_dl40_reltol1e-3
       conv_tt_dl4 conv_tt_dl4_reltol1e-3 --out build/standin_quiet``, on
       copies of the four tt decks edited to drop their trnoise sources
     - 03:43 to 03:45

Other work shared the machine, and its load average rose from 0.4 to 3.7
over these runs. The transient CPU of one deck moved by up to a factor of
1.8 between runs (conv_ff_hot_dl4, 19.7 to 36.0 s), while its timepoints and
iterations agreed within 1 % at reltol 1e-4. The CPU figures are therefore
given for every run, and the counts of run 1 stand for all three.

.. list-table:: Conversion-only transients at reltol 1e-4 (runs 1 to 3)
   :header-rows: 1

   * - Deck
     - Corner
     - Delay stages
     - Accepted timepoints (run 1)
     - Newton iterations (run 1)
     - Transient CPU, runs 1 / 2 / 3 (s)
     - Setup, runs 1 / 2 / 3 (s)
   * - conv_tt_dl40
     - tt
     - 40
     - 4,011
     - 21,590
     - 72.9 / 64.7 / 66.4
     - 8.0 / 8.1 / 11.5
   * - conv_ss_cold_dl40
     - ss_cold
     - 40
     - 3,874
     - 22,945
     - 81.4 / 71.8 / 71.1
     - 2.4 / 2.3 / 3.1
   * - conv_ff_hot_dl40
     - ff_hot
     - 40
     - 4,101
     - 24,267
     - 85.2 / 76.4 / 97.5
     - 11.2 / 8.7 / 8.9
   * - conv_tt_dl4
     - tt
     - 4
     - 1,726
     - 8,872
     - 25.2 / 24.2 / 27.7
     - 7.0 / 7.6 / 8.4
   * - conv_ss_cold_dl4
     - ss_cold
     - 4
     - 1,603
     - 7,947
     - 19.9 / 19.5 / 22.8
     - 3.6 / 3.9 / 4.9
   * - conv_ff_hot_dl4
     - ff_hot
     - 4
     - 1,673
     - 8,408
     - 25.6 / 19.7 / 36.0
     - 8.2 / 5.7 / 8.3

Cutting the delay line to 4 stages removes 72 of the 451 devices, but 57 to
59 % of the timepoints and 59 to 65 % of the iterations. The cost of a
conversion therefore follows the switching events in sequence per bit
cycle, not the device count. The setup is mostly the operating point. Gmin
stepping converges at ss_cold with 40 stages, which keeps its setup at 2.3
to 3.1 s, while every other deck needs source stepping as well.

Note that at ss_cold the sum of the latch outputs first crosses 0.45 V in
the tenth bit cycle (50.87 us, against 6.2 us at tt and 5.4 us at ff_hot).
At -40 C the stand-in's hv latch does not raise either output within the
2.5 us of the first nine cycles, so the ss_cold runs hold less switching
than the other corners.

The plan (Verification, CI) quotes 91, 89 and 98 CPU-seconds for such a
run at tt, ss_cold and ff_hot, 5,200 to 6,000 timepoints, and 33
CPU-seconds and 2,250 timepoints at tt with 4 stages. Its timepoints are
ngspice's transient timepoints, which count the rejected ones too (5,237 to
6,031 and 2,261 in run 1). Its CPU figures are 6 to 25 % above our process
CPU at tt and ss_cold (72.8 to 83.8 s), inside our spread at ff_hot (85.0 to
106.3 s), and inside it at tt with 4 stages (31.7 to 36.0 s).

reltol at 1e-3
~~~~~~~~~~~~~~

.. list-table:: reltol 1e-3 against 1e-4 at tt, top plates at 52.0 us
   :header-rows: 1

   * - Delay stages
     - Run
     - Transient CPU, 1e-4 / 1e-3 (s)
     - Accepted timepoints, 1e-4 / 1e-3
     - top_p, 1e-3 less 1e-4 (mV)
     - top_n, 1e-3 less 1e-4 (mV)
   * - 40
     - 1
     - 72.9 / 30.4
     - 4,011 / 1,273
     - +0.080
     - +0.048
   * - 40
     - 2
     - 64.7 / 31.4
     - 4,010 / 1,265
     - +0.028
     - -0.017
   * - 40
     - 3
     - 66.4 / 33.9
     - 4,014 / 1,268
     - -0.045
     - -0.040
   * - 40
     - 4 (no trnoise)
     - 76.4 / 31.5
     - 3,821 / 1,074
     - -0.099
     - -0.144
   * - 4
     - 1
     - 25.2 / 10.2
     - 1,726 / 844
     - +0.074
     - +0.154
   * - 4
     - 2
     - 24.2 / 10.0
     - 1,724 / 843
     - +0.111
     - +0.184
   * - 4
     - 3
     - 27.7 / 12.4
     - 1,723 / 853
     - +0.004
     - +0.054
   * - 4
     - 4 (no trnoise)
     - 22.8 / 12.3
     - 1,526 / 631
     - -0.252
     - -0.176

reltol at 1e-3 cuts the transient CPU by a factor of 1.8 to 2.5, and the
accepted timepoints by 3.2 with 40 stages and 2.0 with 4 (3.6 and 2.4
without trnoise). The four bottom plates move by less than 0.001 mV in
every pair. The settled top plates move by at most 0.25 mV, about a quarter
of the 0.9 mV that one unit moves a top plate (0.9 V over 1,000 units,
before parasitics). With trnoise on, the same deck at the same reltol also
differs by up to 0.13 mV between runs 1 to 3, because trnoise does not
repeat exactly, so the noisy pairs cannot resolve the error of reltol below
that. The quiet pairs of run 4 give 0.10 to 0.25 mV. No run at reltol
1e-3 was made at ss_cold or ff_hot, where the Convergence section found
noisy runs at the default reltol stopping.

Short form
~~~~~~~~~~

``measure.py conversion`` also projects the short form. Every one of the
16 conversions at each corner is a run of its own, so it costs its corner's
transient CPU plus its setup. The 48 runs are spread over two cores longest
first. The plan gives the dynamic bench 26 minutes of wall time on two
cores and assumes at most 60 CPU-seconds per conversion.

.. list-table:: Dynamic short form on two cores, projected from runs 1 to 3
   :header-rows: 1

   * - Delay stages
     - Run
     - CPU per conversion, tt / ss_cold / ff_hot (s)
     - CPU-min
     - Wall (min)
   * - 40
     - 1
     - 81.0 / 83.8 / 96.3
     - 69.6
     - 34.8
   * - 40
     - 2
     - 72.8 / 74.1 / 85.0
     - 61.9
     - 30.9
   * - 40
     - 3
     - 77.9 / 74.2 / 106.3
     - 68.9
     - 34.5
   * - 4
     - 1
     - 32.1 / 23.5 / 33.8
     - 23.8
     - 11.9
   * - 4
     - 2
     - 31.7 / 23.4 / 25.5
     - 21.5
     - 10.7
   * - 4
     - 3
     - 36.0 / 27.7 / 44.3
     - 28.8
     - 14.4

With the 40-stage line the short form takes 31 to 35 minutes, over the
26-minute budget, and the transient alone is over 60 CPU-seconds at every
corner in every run. With 4 stages it takes 11 to 14 minutes, within the
budget. Setup accounts for about 2.3 to 3.1 minutes of the wall time in
every case. These are the stand-in's figures, and the first conversion of the
extracted sar_adc replaces them. ``measure.py project`` and the Projection
section above still model the 33-period record.

Convergence
-----------

The stand-in did not run with ngspice's defaults. These runs were made on
2026-12-24 and 2026-12-25 on edited copies of the decks under
build/standin/.

- Without the shunt, gmin stepping and source stepping both fail at the
  operating point. With 1 Tohm, source stepping converges.
- With the trapezoidal rule, runs with trnoise at tt stopped with "timestep
  too small" within the first 40 us, mostly at a clock edge.
- With gear integration at the default reltol, nine of fifteen ff_hot runs
  with a noise source stopped at a clock or conversion edge in the first or
  second period. Whether a run passed turned on small changes to the deck
  (shunt capacitance, edge offset, edge rate, gmin). A trrandom source and
  a Norton trnoise source each stopped at the same instant as trnoise, so
  the failure follows the timepoints that the noise forces rather than the
  noise code. A quiet ff_hot run passed.
- reltol at 1e-4, trtol at 1 and first-order gear each got past the failing
  edge, with 1.6 to 1.8 times the timepoints. No run at reltol 1e-4 has
  stopped so far (every run in the table above and a repeat of
  ff_hot_nt1u).
- ngspice names the first free node (xdut.clkg) as the trouble node in
  nearly every failure.

The benches of the real ADC may meet the same failures, so their options
belong in the plan before the first long run. A run that stops is never a
figure here, and ``measure.py`` refuses it.

Three further findings bear on the benches:

- A free-running 5 us clock source put its edges into the idle part of
  every period and gave 14,247 timepoints in a quiet 2 ms, against 3,991
  with the clock held to the conversion (both at the default reltol).
- Saving every node instead of the four that are measured cost 24 % more
  transient CPU at tt_quiet and 17 % more at tt_nt1u (two ``measure.py
  transient`` runs on 2026-12-24 at the default reltol).
- trnoise does not repeat exactly with rndseed set. Two identical 60 us runs
  at NT = 100 ns gave 4,160 and 4,162 accepted timepoints.

Not measured
------------

The projection leaves out what we could not run yet. These items must be
measured once they exist:

- DRC of the ADC layout, and the extraction of its transistors and wiring
- the real comparator, SAR logic and delay elements, and their activity per
  bit cycle
- any bench of sar_adc, and any run at 0.6 V
- signoff's own work per run, and CI's two-core machine itself
