Architecture
============

mouldkit is a Python library of matched layout primitives for IHP SG13G2,
written with gdstk. Its proving block is a fully differential 10-bit,
1 kS/s asynchronous SAR ADC, built only from the library's cells and from
circuits that we draw ourselves. The primitives are built and signed off.
The converter has a plan, the findings of the design review note, a
block description for four of its blocks and the device-flavour study of
the kit's MOS devices. The comparator is drawn from the library's
primitives and every one of its rows is met on its extracted netlist at
three corners (the comparator note); none of the other blocks is drawn
yet.

Where a figure below was not measured in this repository, it says so. The
figures of the converter's plan come from its own device probe (ngspice 45
with the kit's models) or from its hand estimates and behavioural models,
and none of them has been repeated here unless a note is named beside it.

The library
-----------

The MOS units and the cap_cmim units are the kit's SG13_dev PCells. The
build collects every parameter set it needs and makes them in one
``klayout -zz -r`` run, cached under build/ by a hash of the parameters
and of the kit's PCell code. The library reads those cells into gdstk and
places, mirrors and wires them. Rings, straps and vias are drawn directly
from the kit's rules. Every unit is its own instance, and instances never
overlap, because the kit's PCells draw broken devices where two overlap.

Each generator returns its cell, its labelled pins, a SPICE subcircuit
written from its parameters (never extracted from the geometry) and its
matched groups. ``build.write`` leaves these as a GDS, a netlist and a
group file, whose format the library API page gives under Group files.

.. list-table::
   :header-rows: 1

   * - Part
     - Contents
     - Note
   * - Differential pairs
     - interdigitated (one row, mirror-symmetric, dummies at the ends) and
       common centroid (2 x N, point-symmetric, a ring of dummies)
     - the differential pairs note, and the pair offset note for the rows
   * - Current mirrors
     - one row, reference in the centre, outputs interleaved about it,
       integer ratios, dummies at the ends, long L as a unit parameter
     - the current mirror note
   * - Unit-capacitor arrays
     - common centroid groups of 2 x 2 um cap_cmim on a 4 um pitch, one
       ring of dummies, TopMetal1 mesh under a TopMetal2 shield, Metal4
       plane under the plates
     - the unit-capacitor array note
   * - Guard rings
     - substrate (p+ tap) and well (n+ tap in NWell) rings, around a cell
       or as a bare ring
     - the guard rings note
   * - Matched groups
     - one type that every generator writes and the layout-rule script
       reads back
     - the library API page
   * - Layout-rule script and rule measurements
     - every matched group judged from the drawn layers, LU.b and the
       wide-line spacing rules measured on every signed-off layout
     - the guard rings note, the unit-capacitor array note

The interdigitated pair and the mirror share one row engine
(``mouldkit.rows``: placement, buses, tap and dummy ties), so a mirror is
routed like a pair. The
thirteen test cells of the build are listed in the primitives' sign-off
configuration, and each primitive's note shows their pictures.

The converter
-------------

The input is sampled on the top plates of two binary cap_cmim arrays by
two bootstrapped switches. The comparator compares the two top plates, and
each decision switches one bottom plate in the switchback order. The
conversion is asynchronous. The external clock only marks the sampling
instant and resets the logic, and each bit cycle is started by the
comparator's own decision.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 0.9 V, and 0.6 V for the stretch row
   * - vip, vin
     - input
     - differential input, common mode 0.45 V, 1.0 Vpp differential full
       scale
   * - clk
     - input
     - 1 kHz, 50 % duty. High holds the ADC in reset, and the falling edge
       starts sampling
   * - d[9:0]
     - output
     - the code, static from done until the next rising edge of clk
   * - done
     - output
     - high once bit cell 0 has stored

One LSB of the specification is 1.0 V / 1024 = 0.977 mV, differential, and
the noise rows are held in this LSB.

Blocks
~~~~~~

The block division follows the thesis Ultra-Low Power SAR-ADC in 28nm CMOS
Technology (chapter 4). Four blocks have a block description with their
ports and the rules their benches must check. The DAC and the top level
have none yet, so their rules stand in the reasons of their pending rows.

.. list-table::
   :header-rows: 1

   * - Block
     - Cell
     - Contents
     - State
   * - Sampling logic
     - sample_logic
     - XOR and NAND pulse generator with a thyristor delay element. SAMPLE
       starts at the falling edge of clk, and BUSY is high while clk is
       high and until SAMPLE ends
     - block description only
   * - Sampling switch
     - bootstrap_switch
     - bootstrapped hv NMOS switch with the three added devices of the
       thesis, one per side
     - not begun
   * - DAC
     - cap_dac
     - on each side a binary array of 256, 128 ... 1 units and a fixed
       unit, and an attenuation capacitor Ca built from units
     - the array primitive only. The full-size test cell cap_array_adc
       carries an untrimmed Ca of 400 units, and its full scale is below
       the specification's 1.0 Vpp
   * - Comparator
     - comparator
     - dynamic latch with a low-kickback lv PMOS input pair, a biased tail
       and buffered outputs
     - block description and a behavioural estimate of the decision common
       modes
   * - Internal clock
     - clock_gen
     - clock from the comparator outputs, the clock feedback control, and a
       release delay element started on every bit
     - block description only
   * - SAR control
     - sar_logic
     - C2MOS shift register, bit cells, bottom-plate drivers, static
       storage after done
     - block description only
   * - Top
     - sar_adc
     - every block above, laid out whole
     - not begun

Decisions that shape the blocks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The supply is the reference, so a plain array would give 1.8 Vpp. Ca
  brings the full scale down, and it will be trimmed on the extracted
  layout to at least 1.03 Vpp at the smallest corner (ff 85 C with cap
  bcs), because the comparator offset and the capacitor corner must fit
  inside it (the design review note, R5).
- Ca will be trimmed on each side, and the two sides' top-plate totals
  balanced within 0.05 %. In switchback the DNL at the major transitions
  is about 128 LSB times their relative imbalance (the design review
  note, R9).
- Sampling leaves the 256-unit groups at vdd. The top-plate common mode
  falls from 0.45 V to 0.325 V at decision 2 (at 1.00 Vpp) and climbs
  back to 0.4495 V by decision 10, as the comparator's block description
  tables from its behavioural estimate. The comparator must hold its
  offset difference between these common modes near 0.1 mV sigma, since
  each millivolt of it widens one code and narrows its neighbour by about
  one LSB at 255/256 and 767/768.
- The pair's wells stay at vdd. In the plan's probe an lv PMOS pair of
  W = 5 um, L = 0.5 um, ng = 4 needs 0.39 V of source-gate voltage for
  100 nA at ss -40 C, which leaves the tail about 40 mV at 0.47 V of
  common mode. Tying the wells to the common source gains only 6 to 24 mV
  there and puts a wide pair into triode at the low end (the design review
  note, R13 and R14).
- Every integration starts from the tail's steady state. In reset the tail
  current flows through the pair into switches that hold the pair's
  drains at vss, and the tail is off between done and the next falling
  edge of clk. The plan took this from a review of the comparator plan
  that is not yet carried into the design review note.
- The clock feedback control holds the comparator and the release delay
  while clk, BUSY or done is high, so a period holds exactly ten decisions,
  and done rises only after bit cell 0 has stored (the design review note,
  R2 and the second review's cases 1 and 3).
- Every node that holds the code after done is static, because a disabled
  hv C2MOS stage holds a 0 for only about 90 us at ff 85 C (the design
  review note, R6).

The plan now places the comparator's lowest trip point at 0.31 V, with
0.38 and 0.45 V, so that decision 2 at the largest trimmed full scale is
interpolated and never extrapolated. The comparator's benches, its block
description and common-mode estimate, and the pending rows use these three
points.

Device choices
--------------

SG13G2 has one thin-oxide flavour (sg13_lv_nmos, sg13_lv_pmos, 1.2 V) and
one thick-oxide flavour (sg13_hv_nmos, sg13_hv_pmos, 3.3 V). The thesis
chose between regular and low Vt, which this kit does not offer, so we
chose between the two oxides.

.. list-table::
   :header-rows: 1

   * - Block
     - Flavour
     - Reason
   * - SAR logic, clock logic, sampling logic, bottom-plate drivers
     - hv
     - leakage, since speed is not needed at 1 kS/s
   * - Bootstrapped switch, every device
     - hv
     - its gates reach vdd + vin, about 1.6 V, and its off leakage sets the
       droop of the held charge
   * - Comparator input pair and latch
     - lv
     - gain, speed and noise at 0.9 V; an hv PMOS has no source-gate
       voltage to spare at the top common mode
   * - Comparator reset switches to vss
     - hv NMOS
     - an lv switch's off current at ff 85 C is about 4 % of the pair's
       integration current
   * - Comparator output inverters
     - hv
     - their outputs rest high for most of the period
   * - Delay element current source
     - hv PMOS, long L, gate at vss
     - a small current with no bias network, which follows the hv drivers
       over the corners

The device-flavour note derives each of these from the kit's models at the
three corners and gives the number that decided it. It changed two rows of
the plan: the comparator's reset switches to vss are hv, not lv, and the
output inverters are hv, not lv with stacked NMOS. Two of its facts turn
the thesis's reasoning round. A longer channel raises the lv NMOS's off
current (0.44 nA at 0.15 / 0.13 um and 5.6 nA at 0.15 / 1.0 um, ff 85 C),
and the thin oxide's gate leaks 4.8 pA at tt and up to 64 pA at ff 85 C
in the thesis's reset state of the input pair, against the thesis's 100 to
200 fA. For the sampling switch (W = 2 um, input at 0.7 V, ss -40 C) an hv
NMOS of L = 0.45 um has 18.6 kOhm at a boosted gate-source voltage of 0.9 V
and 265 kOhm at 0.8 V, so the SAMPLE width is sized from the boost that
the bootstrap capacitor really gives.

The primitives take their mismatch from the kit's statistical parameters,
tabled in the pair offset note. The DAC unit is 2 x 2 um, whose 0.5 %
sigma follows from the kit's 1 % over the square root of the area in um2
(the unit-capacitor array note, Ratio rows).

Budgets
-------

The specification's rows are locked in the converter's limits file and
judged at three corners: tt at 27 C, ss at -40 C with resistors, capacitors
and HBT at wcs, and ff at 85 C at bcs, all at 0.9 V. Rows with samples use
30 fixed-seed mismatch samples. The design targets are the plan's.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Design target
   * - dnl
     - 0.5 LSB
     - offset difference between decision common modes of 0.1 mV sigma,
       side balance within 0.05 %, wiring error of each group under 0.05 of
       a unit
   * - inl
     - 1.0 LSB
     -
   * - enob
     - at least 8.7 bit
     -
   * - power
     - 100 nW at 1 kS/s
     - about 7 nW at tt and 22 nW at ff 85 C (hand estimate of the plan)
   * - comparator_offset_sigma
     - 5 mV
     - 2.5 mV
   * - comparator_offset_bound
     - mean plus and minus three sigma within 15 mV
     -
   * - comparator_noise
     - 0.3 LSB rms
     - 0.2 LSB rms at every corner, sized at ff 85 C
   * - area (stretch)
     - 120,000 um2
     - about 50,000 um2
   * - power_0v6 (stretch)
     - measured at 0.6 V, no limit
     -

The wiring limit of 0.05 of a unit is a row of the primitives, met by the
7-bit array at 0.0216 at worst (the primitives datasheet). The DAC at full
size, both sides with Ca, measures 339.7 x 109.7 um (0.037 mm2) after
``make cap-array-adc`` (the unit-capacitor array note, Test cells).

Timing
~~~~~~

The conversion has the 500 us low half of clk.

.. list-table::
   :header-rows: 1

   * - Phase
     - Budget at ss -40 C
     - Set by
   * - Tracking
     - SAMPLE width T with W * T >= 6.9 * (Ron * W) * 5.8 pF at vin = 0.7 V
     - the delay element of sample_logic
   * - Bit cycle
     - decision, bit-cell store, driver and settling of the 256-unit step to
       0.25 LSB, then release
     - the release delay element of clock_gen
   * - Conversion
     - ten bit cycles under 100 us, with the comparator's common-source
       slewing after each release
     - the comparator's tail current and pair size
   * - Hold
     - the code static until clk rises, up to 490 us at ff 85 C
     - static storage in sar_logic

CI time
~~~~~~~

CI must finish within 60 minutes on two cores. The plan's shares add up to
57 minutes.

.. list-table::
   :header-rows: 1

   * - Stage
     - Share (minutes on two cores)
     - Where it stands
   * - dynamic bench
     - 26
     - 31 to 35 minutes projected from conversion-only runs of the stand-in
       with a 40-stage delay line, 11 to 14 with 4 stages (the CI time
       note, Short form)
   * - sar_adc drawing, DRC, LVS and extraction
     - 5
     - extraction of both DAC arrays at full size in 2.2 s (the CI time
       note, Measured stages)
   * - power, linearity and comparator benches
     - 4, 5 and 3
     - power and linearity not built; on the extracted netlist the
       comparator's benches, layout checks and fault took 1630 s on two
       cores, about 27 minutes against their 3 and the fault's share (the
       CI time note, Measured stages)
   * - the two simulated faults
     - 10
     - not built
   * - primitives, layout rules and unit tests
     - 4
     - 232 s on two cores with the virtual environment, of which 163 s are
       the unit tests, in a CI run of 1867 s in all (the CI time note,
       Measured stages)

The CI time note projects 145 minutes for the earlier 32-conversion
record, so the CI time is not met yet. It stays open under the ENOB row.

Verification
------------

``signoff`` is the sign-off, and only a run that ends ``SIGNOFF PASS`` is
signed off. Both configurations and their limits exist from the first
step, so that every row is judged as soon as its cell exists.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Cells
     - Rows
     - State
   * - signoff/primitives.toml
     - the thirteen test cells
     - offset of each pair, ratio and systematic error of each array,
       ratio error of each mirror output
     - SIGNOFF PASS (the primitives datasheet, 2026-12-25)
   * - signoff/sar_adc.toml
     - none yet
     - the specification
     - open, with its rows in signoff/pending

Beside the sign-off, our own checks judge what DRC, LVS and extraction do
not see.

- The layout-rule script judges every matched group from the drawn layers
  (devices and nets, the unit count of each role against the group file,
  sizes, centroid, symmetry, whole dummy rows, closed rings, a bare ring's
  closure around its hole, and for an array its grid, dummy ring and
  shield). A group's devices are the ones inside the innermost closed ring
  around the unit centres that its group file lists, so a group placed in
  a larger cell, such as the comparator, is judged as in its own test
  cell. A device in that ring on a gate that no role names fails, and so
  does a device between that ring and an outer ring of the group, because
  every ring the group names must be its own. Nets are named by the labels
  of the top cell alone, because a placed cell labels its nets in its own
  terms. A cell whose group file lists no group fails. In ``make test`` on
  2026-12-25, after these checks were added, it printed ``rules PASS:
  13 cells, 85 checks, 0 failed``.
- The rule measurements give LU.b and the wide-line spacing rules with
  their margin on every layout of both configurations, and printed
  ``measures PASS: 13 cells, 91 checks, 0 failed, 1 not applicable`` in the
  same run, the one not applicable being the converter's configuration,
  which lists no cell yet. The
  kit's DRC deck passes wide lines that these rules forbid, which is a
  tool row of the pending list.
- Each primitive's hand sigma is compared with 200 mismatch samples and
  must agree within 25 %, at tt in the unit tests and at ss_cold and
  ff_hot in ``make mc`` (the pair offset note, the unit-capacitor array
  note, the current mirror note).
- A planted fault is a patch that signoff applies to a copy. The opened
  guard ring and the deleted dummy ring pass DRC, LVS and extraction and
  are caught only by the layout-rule script (the guard rings note and the
  unit-capacitor array note, each under its fault). The faults of the
  comparator input device and of an MSB unit come with their blocks.

The benches of the converter (linearity, dynamic, power, comparator offset,
noise and gain) and their cross-checks are written with the blocks they
judge. Their methods are fixed by the plan and the design review note,
and the reason of each pending row names the check that covers it.

Build order
-----------

.. list-table::
   :header-rows: 1

   * - Step
     - Contents
     - State
   * - 1
     - repository, CI and the PCell runner, interdigitated and
       common-centroid pairs, both sign-off configurations with every row,
       the design review and the CI time table with a stand-in of the ADC's
       size
     - built
   * - 2
     - substrate and well guard rings with every pair inside its rings, the
       layout-rule script and the guard-ring fault
     - built
   * - 3
     - the unit-capacitor array with its dummy ring and shield, and the
       dummy-ring fault
     - built
   * - 4
     - current mirrors, the LU.b and wide-line measurements and the
       primitives datasheet
     - built, with mouldkit:check:drc_wide_line_spacing open as a tool row
   * - 5
     - the device-flavour study
     - built
   * - 6
     - the comparator, with its sizing code, benches, layout and the
       input-device fault
     - built, every row met on the extracted netlist; open under
       mouldkit:study:comparator_trnoise (the latch's noise in no figure),
       the tool row mouldkit:check:pex_shared_diffusion and, with the
       other blocks, mouldkit:study:crossings
   * - 7
     - sampling logic, its delay element and the bootstrapped switch, with
       the tracking bench at ss -40 C
     - mouldkit:cell:bootstrap_switch
   * - 8
     - SAR control with static storage, the internal clock with its release
       delay and holds, and the bottom-plate drivers, with a 500 us hold
       bench at ff 85 C
     - mouldkit:cell:sar_logic
   * - 9
     - the DAC, the linearity bench and the MSB-unit fault
     - mouldkit:cell:cap_dac, sar_adc:spec:dnl*, sar_adc:spec:inl*,
       mouldkit:fault:msb_unit_removed
   * - 10
     - the whole ADC, with extraction, ENOB, power and the major-carry
       transitions
     - mouldkit:cell:sar_adc, sar_adc:spec:enob*, sar_adc:spec:power*,
       mouldkit:study:major_carry_transitions
   * - 11
     - LEF, behavioural Verilog, the ADC datasheet, ``make mc`` and the
       corner-crossing study
     - mouldkit:view:lef, mouldkit:view:verilog, mouldkit:view:datasheet,
       mouldkit:study:monte_carlo_200, mouldkit:study:crossings
   * - 12
     - the sub-1 V reference and the comparison of the thesis's SAR register
       with a non-redundant one
     - mouldkit:cell:reference, mouldkit:study:sar_register_comparison

A step that is not built is listed in signoff/pending under the keys in
its row.
