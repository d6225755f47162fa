Design review
=============

Four reviews of the converter's plan were written before any ADC block was
drawn. The design review of the architecture found twelve faults (R1 to R12),
a second review of the plan added four cases, a review of the changed plan
found five more (R13 to R17), and a review of the comparator plan another five
(R18 to R22). Each row below gives the failing case, its
severity, the fix that the plan or a block description now carries, and the
check that covers it. Where that check does not exist yet, the row names the
key in ``signoff/pending`` under which the finding stays listed until its
bench is written.

So far the primitives with their rows, the substrate and well guard rings,
the layout-rule script, the CI time table, the lock check, the device-flavour
study and the comparator's schematic with its benches exist. Only the
comparator has been simulated, on its schematic, so most findings are still
open. The figures in the failing cases are those of the reviews and were not
repeated here, except where a check below says so.

Design review of the architecture
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 33 8 33 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The comparator is released 5 to 10 ns after its decision, while the
       256-unit bottom plate needs 40 to 50 ns to settle to 0.25 LSB. Bit 2
       then reads an unsettled top plate and the code is off by 256.
     - high
     - clock_gen has its own thyristor delay element, started on every bit and
       sized at ss -40 C for the 256-unit step, driver and bit-cell store
       included.
     - ``mouldkit:cell:sar_logic`` (settling bench of clock_gen and sar_logic)
   * - R2
     - Nothing stops the loop after the tenth decision. It keeps deciding for
       the rest of the 500 us at about 0.17 pJ per cycle, 34 nW at tt and up
       to 110 nW at ff 85 C.
     - high
     - done feeds the clock feedback control, which holds the comparator and
       the delay element until clk resets the logic. The power bench prints
       the decisions per period, which must be ten.
     - ``sar_adc:spec:power*``, ``mouldkit:cell:sar_logic``
   * - R3
     - A primitives row that is not met cannot be listed, because the locked
       pending list takes only 'tool:' rows. The missing limits file was a
       misreading.
     - high, partly a misreading
     - None to the lock. A primitive's rows are added together with the cell
       that meets them.
     - ``signoff lock`` in CI
   * - R4
     - With one of N input units halved, the offset is about 5 mV and the mean
       plus three sigma stays inside 15 mV, so the fault is missed.
     - medium
     - The patch halves W of every unit on one side, in schematic and layout.
       The expected n Ut ln 2 (20 to 27 mV) is compared with a hand
       calculation.
     - ``mouldkit:fault:comparator_input_w_halved``
   * - R5
     - A full scale trimmed to 1.00 Vpp at tt shrinks below 1.0 Vpp at ff 85 C
       with cap bcs. A full-scale tone clips (ENOB 7.9 to 8.8 bit), and a
       5 mV offset makes every corner fail.
     - high
     - The full scale is at least 1.03 Vpp at the smallest corner. The
       linearity bench prints it per corner and sample, and our own check
       holds half the full scale minus 0.5 V above 15 mV.
     - ``sar_adc:spec:dnl*``, ``sar_adc:spec:enob*``,
       ``mouldkit:cell:cap_dac``
   * - R6
     - A disabled hv C2MOS stage holds a 0 for about 90 us at ff 85 C, so d
       is wrong before clk rises, and the half-on inverters draw 33 to 50 nW.
     - high
     - Every node that holds after done is static. A 500 us hold bench of
       sar_logic runs at ff 85 C, and the power bench, which runs a whole
       period, reads the code just before clk rises.
     - ``mouldkit:cell:sar_logic``, ``sar_adc:spec:power*``
   * - R7
     - At ss -40 C and 0.6 V the conversion does not finish in the 500 us
       low half, and the power bench would average a stalled circuit.
     - medium
     - Common mode and full scale scale with vdd. The power bench counts
       only finished conversions, prints how many there were, and gives no
       figure for a stalled converter. The corner-crossing study lists what
       does not convert.
     - ``sar_adc:spec:power*``, ``mouldkit:study:crossings``
   * - R8
     - The behavioural loop has an ideal comparator and the transistor-level
       conversions have offset and a voltage-dependent input capacitance, so
       absolute transition voltages cannot agree within 0.25 LSB.
     - medium
     - Code widths at 127/128, 255/256, 511/512 and 767/768 are compared
       after offset and gain are removed with the end transitions, trnoise
       off.
     - ``mouldkit:study:major_carry_transitions``
   * - R9
     - The DNL at the major transitions is about 128 LSB times the imbalance
       of the two sides' top-plate totals. At 0.4 % the worst DNL of 30
       samples rises from 0.34 to 0.66 LSB, unseen by a loop fed only the
       bit-group capacitances.
     - medium
     - The loop takes each side's total from the extracted netlist, Ca is
       trimmed per side to within 0.05 %, and the linearity code has a
       hand-checked imbalance case.
     - ``sar_adc:spec:dnl*``, ``mouldkit:cell:cap_dac``
   * - R10
     - At the time per timepoint of a stand-in of the ADC's size, a
       65-conversion record with trnoise at 1 us takes about 44 CPU-minutes
       per corner, about 93 minutes on two cores for three corners.
     - high
     - A CI time table measured per stage, a short dynamic bench in CI
       (16 conversions per corner since R15) and a long form in
       ``make dynamic``, the trnoise bandwidth from the integration window,
       and MIM-heavy cells extracted with "c" and the array once.
     - The CI time note measures the stand-in, but its projection still
       counts the earlier 32-conversion record (145 minutes on two cores),
       so this finding stays open with R15 under ``sar_adc:spec:enob*``
   * - R11
     - Comparator noise sized at 0.2 LSB at tt is about 0.28 LSB at ff 85 C,
       because gm/Id and the latch Vt both fall.
     - medium
     - The sizing code works at all three corners and sizes for 0.2 LSB at
       the worst one (about 43 fF per integrating node).
     - ``sar_adc:spec:comparator_noise*``,
       ``mouldkit:study:comparator_sizing``
   * - R12
     - With a 2 us SAMPLE, a 10 um switch and a 0.8 V boost at ss -40 C,
       about 2.8 LSB of a 0.25 V step is left at vin = 0.7 V.
     - medium
     - The SAMPLE width meets W * T >= 6.9 * (Ron * W) * 5.8 pF at the boost
       the bootstrap capacitor really gives. The switch's junction
       capacitance counts into Ca's share and its leakage into the hold
       droop.
     - ``mouldkit:cell:bootstrap_switch`` (tracking bench at vin = 0.7 V,
       ss -40 C)

Second review of the plan
-------------------------

The second review worked its four cases from the plan alone, and simulated
nothing for them. Each one holds for the plan as written. We checked case 2
with a behavioural estimate and case 3 by hand (below). Cases 1 and 4 rest
on reading the plan, because their blocks are not built. The rule each
adds is in the description of the block it belongs to (blocks/comparator,
blocks/clock_gen, blocks/sample_logic, blocks/sar_logic), and the reason of
the pending row that covers it now names the check.

.. list-table::
   :header-rows: 1
   :widths: 6 33 8 33 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The plan holds the comparator only while BUSY or done is high, and
       BUSY starts at the falling edge of clk. When clk rises the shift
       register resets and done falls, so the loop free-runs through the
       500 us high half. When clk falls the register leaves reset before
       BUSY arrives, and a decision in that gap stores bit 9 from the old
       residue.
     - high
     - BUSY is high while clk is high and until SAMPLE ends. The clock
       feedback control holds the comparator and the release delay while
       clk, BUSY or done is high. Exactly ten decisions per period are
       checked at every corner.
     - ``mouldkit:cell:sar_logic``, ``mouldkit:cell:bootstrap_switch``
       (sample_logic), ``sar_adc:spec:power*``
   * - 2
     - The comparator offset moves with its input common mode. Decision 2 is
       made at 0.325 V and the last decisions near 0.45 V, so a 1 mV offset
       difference between them removes one code and doubles its neighbour
       at 255/256 and at 767/768.
     - high
     - The linearity bench finds each sample's trip point at 0.31, 0.38 and
       0.45 V (since R22) and interpolates the offset of every decision
       between them. DNL and INL are held to the specification's limits with
       these offsets. The offset bench prints the difference between 0.31
       and 0.45 V, which is sized for 0.1 mV sigma at every corner.
     - ``mouldkit:cell:comparator``, ``sar_adc:spec:dnl*``,
       ``sar_adc:spec:inl*``
   * - 3
     - A last bit that is lost, or stored after done, passes every row. In
       the plan that this review read, the dynamic bench read d just before
       clk rises. The linearity loop has no logic, and a stuck LSB still
       gives about 8.92 bit.
     - high
     - done rises only after bit cell 0 has stored. At every corner the
       logic bench compares d with the comparator's ten decisions at the
       rising edge of done and just before clk rises.
     - ``mouldkit:cell:sar_logic``
   * - 4
     - The noise cross-checks are circular. The trnoise source is sized from
       .noise, and the S-curve with that source returns the source, so the
       .noise figure itself has no second source.
     - medium
     - An S-curve with a trnoise current source across each noisy device,
       sized by hand from its gm and Id during integration
       (4kT * gamma * gm), must agree with .noise within 15 %.
     - ``mouldkit:study:comparator_trnoise``

Case 2, sign of the DNL
~~~~~~~~~~~~~~~~~~~~~~~

Let os\ :sub:`k` be the differential input at which decision k trips. Code 256
begins at (256 - 512) LSB + os\ :sub:`2`, while codes 255 and 257 begin at
(255 - 512) LSB + os\ :sub:`10` and (257 - 512) LSB + os\ :sub:`10`. The widths
are therefore

- code 255: 1 + (os\ :sub:`2` - os\ :sub:`10`) / LSB
- code 256: 1 - (os\ :sub:`2` - os\ :sub:`10`) / LSB

and the same holds at 767/768. The review's sample has 9 mV at 0.325 V and
10 mV at 0.45 V, so os\ :sub:`2` - os\ :sub:`10` = -1 mV = -1.02 LSB. Code 255
is missing (DNL -1) and code 256 is 2.02 LSB wide (DNL +1.02). A constant
offset cancels in both widths. The INL at codes 256 and 768 equals the same
-1.02 LSB, beyond the 1.0 LSB limit as well.

The behavioural estimate ``python blocks/comparator/offset_common_mode.py``
(10 bit, ideal binary capacitors, switchback order, common mode per decision
from the switching, 10 mV offset at every decision except decision 2) agrees:

.. list-table::
   :header-rows: 1

   * - Full scale
     - Decision 2 minus the rest
     - Width 255 (DNL)
     - Width 256 (DNL)
     - Width 767 (DNL)
     - Width 768 (DNL)
   * - 1.00 Vpp
     - -1 mV
     - 0.000 (-1.000)
     - 2.024 (+1.024)
     - 0.000 (-1.000)
     - 2.024 (+1.024)
   * - 1.00 Vpp
     - +1 mV
     - 2.024 (+1.024)
     - 0.000 (-1.000)
     - 2.024 (+1.024)
     - 0.000 (-1.000)
   * - 1.05 Vpp
     - -1 mV
     - 0.025 (-0.975)
     - 1.975 (+0.975)
     - 0.025 (-0.975)
     - 1.975 (+0.975)

The DNL row's 0.5 LSB therefore leaves about 0.5 mV for this difference
before any capacitor mismatch is counted. tests/test_offset_common_mode.py
covers the estimate with zero and constant offsets, both signs of the step,
steps just inside and just past 0.5 LSB, and garbled offset tables.

Case 3, ENOB with the last bit lost
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We repeated the review's arithmetic by hand. A last bit that stays at one value
leaves a 9-bit quantiser with an error variance of 2\ :sup:`2` / 12 = 0.333
LSB\ :sup:`2`. With 0.2 LSB rms of comparator noise (0.04 LSB\ :sup:`2`) the
total is 0.373 LSB\ :sup:`2`, 4.48 times the ideal 1/12, so
ENOB = 10 - 0.5 log\ :sub:`2` 4.48 = 10 - 1.08 = 8.92 bit. This is above the
8.7 bit limit. kT/C and the DNL budget lower it by less than 0.05 bit, and
noise at the 0.3 LSB limit gives 8.83 bit, so the ENOB row passes in every
case and only a comparison of d with the decisions can find the fault.

Review of the changed plan
--------------------------

One reviewer who had no part in the plan read the requirements and the
changed plan, and worked five cases through it with short device checks on
the kit's models. R13 came from a device probe made while the plan was being
changed. We have not repeated those device checks, and each finding stays
open under the pending rows named below until its block is built. The
comparator's operating-point bench now measures the margins of R13 and R14
on the schematic (review of the comparator plan, below). The comparator and
clock_gen rules are in their block
descriptions. The DAC and the whole ADC have no folder yet, so their rules
are in the reasons of their pending rows.

.. list-table::
   :header-rows: 1
   :widths: 6 33 8 33 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - At ss -40 C the lv PMOS pair (W = 5 um, L = 0.5 um, ng = 4, well at
       vdd) needs 0.39 V of source-gate voltage for 100 nA. At 0.47 V of
       common mode the common source sits at 0.86 V and leaves the tail
       about 40 mV. The tail drops out of saturation, stops rejecting the
       common mode, and the offset moves with the decision's common mode
       (case 2).
     - high
     - The sizing code holds the tail's drain-source margin at 0.47 V and
       ss -40 C. The comparator's operating-point bench prints that margin
       at every corner.
     - ``mouldkit:study:comparator_sizing``, ``mouldkit:cell:comparator``
   * - R14
     - The first fix for R13 tied the pair's wells to the common source. That
       gains only 6 to 24 mV at the top of the range and loses about 85 mV
       at the bottom. A 50 um pair at ff 85 C then puts the common source at
       0.31 to 0.33 V at 0.325 V of common mode, level with the 0.30 V latch
       threshold. The pair's gain at the latch trip falls to 3.3 at decision
       2 against 5.9 at decision 10, so the latch offset reaches the input
       1.8 times larger at decision 2. The wide pair also slows a decision to
       about 5 us at ss -40 C, which broke the 50 us conversion budget.
     - high
     - The wells stay at vdd. The sizing code also holds the pair's
       source-drain margin at the latch trip at 0.30 V and ff 85 C, and
       counts the common-source slewing after each release into the bit
       cycle. Ten bit cycles must take less than 100 us. The offset-difference
       and noise benches run at 0.31 V (since R22) and at 0.45 V, at every
       corner.
     - ``mouldkit:study:comparator_sizing``, ``mouldkit:cell:comparator``,
       ``sar_adc:spec:comparator_noise*``, ``mouldkit:cell:sar_logic``
       (conversion time)
   * - R15
     - At the stand-in's 81 to 108 CPU-seconds per conversion and about 10 s
       of setup per run, 32 separate conversions at three corners take 75 to
       85 minutes on two cores, against a 20-minute share. The power bench
       with two periods at six points takes about 11 minutes against its 5.
     - high
     - The short form runs 16 conversions per corner at transistor level and
       compares each code with the behavioural loop within one LSB. ENOB
       comes from a four-parameter sine fit with the residual power divided
       by n - 4 (0.25 to 0.35 bit of standard error against 0.9 bit of
       margin). The cost per conversion is cut before the count, and the
       count never goes below 12 per corner. The power bench runs one period
       from the reset state.
     - ``sar_adc:spec:enob*``, ``sar_adc:spec:power*``. The CI time note
       gives the conversion-only runs of the stand-in.
   * - R16
     - A trip-point search at each of the ten decision common modes, for 30
       samples at three corners, makes 900 searches. At 12 steps of
       0.4 CPU-seconds each that is 72 CPU-minutes, so the linearity bench
       alone takes about 44 minutes on two cores, and the MSB-unit fault
       runs it again.
     - high
     - Trip points are found at three common modes only (0.31, 0.38 and
       0.45 V since R22), and the decisions between are interpolated. Each
       trip point is found in one
       transient whose input the bench's own search steps from one decision
       to the next, so the setup is paid once per search.
     - ``sar_adc:spec:dnl*``, ``sar_adc:spec:inl*``
   * - R17
     - A 10-bit quantiser with 0.2 LSB of noise, fitted 4,000 times, gives an
       ENOB spread of 0.21 bit for 32 codes and 0.10 bit for 128, and the
       short fit reads 0.08 bit high. The two differ by more than 0.3 bit in
       20 % of the draws, so a fixed-seed comparison within 0.3 bit fails
       about one time in five on a sound converter.
     - medium
     - The long form of ``make dynamic`` runs once at tt with trnoise off at
       the short form's 16 sampling instants. Every code must agree within
       one LSB, and the two ENOB figures within three times their combined
       standard error (about 0.8 bit for 16 against 128 samples).
     - ``sar_adc:spec:enob*``

The review counts 3,600 searches for R16. Ten common modes, 30 samples and
three corners make 900, and it is 900 searches of 12 steps at 0.4
CPU-seconds that give its 72 CPU-minutes, so the row above gives 900.

At the trimmed full scale decision 2 does not sit exactly at 0.325 V. Its
common mode is 0.45 V minus an eighth of the full scale, 0.321 V at
1.03 Vpp and 0.3175 V at 1.06 Vpp (``decision_common_modes`` in
``blocks/comparator/offset_common_mode.py``), so the interpolation of R16
reached 4 to 8 mV below its lowest trip point of 0.325 V. R22 moves that
trip point to 0.31 V.

Review of the comparator plan
-----------------------------

One fresh reviewer read the requirements, the plan and the comparator's
block description before the device-flavour study and the comparator were
filed, and worked the comparator through with short ngspice runs of the
kit's models (an lv PMOS pair of 5/0.5 um at 10 nA per side, 43 fF per
integrating node, the latch modelled as a trip voltage). No whole comparator
was simulated. We have since built the comparator's schematic and its
benches, and the figures below the table come from the sign-off run of
2026-12-25 at 10:00 UTC and ``make sizing`` at 09:49 UTC, both on the
schematic (the comparator note). The layout has since been drawn, and the
findings of that step follow in the next section.

.. list-table::
   :header-rows: 1
   :widths: 6 33 8 33 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - With the pair cut off from the latch in reset, the tail charges the
       common source to 0.90 V and the pair's drains float up to vdd. At
       release that charge is dumped into the integrating nodes. The gain at
       the latch trip at ff 85 C falls from 7.76 to 2.95 at 0.31 V and to
       4.76 at 0.45 V, and the input-referred noise with the reset kT/C
       reaches 0.36 LSB against the 0.3 LSB row.
     - high
     - Every integration starts from the tail's steady state. In reset the
       tail current flows through the pair into hv NMOS switches that hold
       the pair's drains and the latch nodes at vss, and the drains feed the
       latch's PMOS sources directly. The tail is switched off while the
       converter idles, from done until the falling edge of clk.
     - The gain bench (``benches/comparator/comparator_gain.sp``: gain at
       the trip and release-to-trip time at 0.31 and 0.45 V at every corner,
       for the first decision after the tail comes on and a later one), the
       reset in ``blocks/comparator/comparator.spice`` (drains held at vss
       with the tail on), ``sar_adc:spec:comparator_noise``
   * - R19
     - The latch offset target of 0.7 mV sigma came from the gains of the
       rejected body-tied pair (3.3 and 5.9). With the wells at vdd and a
       clean start the gains at 0.31 and 0.45 V agree within 0.5 %, and
       holding the latch to 0.7 mV anyway needs at least 62 um\ :sup:`2` per
       latch device, which makes the conversion longer than 100 us at
       ss -40 C.
     - medium
     - The latch offset target is derived from the gains that the gain bench
       measures at 0.31 and 0.45 V with the chosen reset.
     - ``blocks/comparator/sizing.py`` (``make sizing``, part of ``make
       test``)
   * - R20
     - The reset switches leave 0.48 mV of differential kT/C on 43 fF at
       ff 85 C. Neither .noise at the integration operating point nor the
       S-curve with a trnoise source across each device contains it, so the
       two agree while both are low, and the cross-check cannot fail on it.
     - medium
     - The sizing code and the noise post script add 2kT/(C G\ :sup:`2`)
       with G from the gain at the trip, labelled as a hand term, and the
       cross-check compares the sums.
     - ``benches/comparator/noise_post.py`` (printed as
       ``noise_ktc_hand_*``), ``blocks/comparator/sizing.py``,
       ``sar_adc:spec:comparator_noise``,
       ``mouldkit:study:comparator_trnoise``
   * - R21
     - The kit's lv mismatch library varies only delvto, factuo and the
       absolute dw and dl, and delvto does not depend on the source-well
       voltage. With a clean start the gains at the two common modes differ
       by 0.3 %, so the simulated offset difference is a few uV whatever the
       design is.
     - medium-low
     - The offset-difference row stays as a check of the operating point,
       which fails on a release dump or a pair in triode. The comparator note
       bounds the body-bias term by hand and says that the model does not
       carry it.
     - The row ``comparator_offset_difference`` in
       ``signoff/sar_adc.toml``, the hand bound in the comparator note
   * - R22
     - The block description and the common-mode estimate placed the lowest
       trip point at 0.325 V and left the low end open, while decision 2 at
       the trimmed full scale falls between 0.3125 and 0.321 V, which the
       estimate's offset curve refuses.
     - low
     - Trip points at 0.31, 0.38 and 0.45 V in the estimate, the block
       description and every comparator bench.
     - ``blocks/comparator/offset_common_mode.py`` and its tests, the
       comparator's block description

The comparator as built follows the fix of R18, as its block description
sets out. The benches gave the following figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt 27 C
     - ss -40 C
     - ff 85 C
   * - Gain at the latch trip, 0.31 / 0.45 V
     - 9.77 / 9.63
     - 20.3 / 19.9
     - 5.44 / 5.34
   * - Gain of the first decision after the tail comes on, 0.31 / 0.45 V
     - 9.61 / 9.46
     - 17.9 / 17.5
     - 5.53 / 5.41
   * - Input-referred noise, reset kT/C included (worst of the two)
     - 0.130 LSB
     - 0.089 LSB
     - 0.188 LSB
   * - Offset difference, sigma of 30 samples
     - 0.019 mV
     - 0.015 mV
     - 0.022 mV

The first decision after the tail comes on has a gain within 2 % of the
later ones at tt and ff 85 C and 12 % lower at ss -40 C, where the bench
releases it 1 us after the tail comes on; the noise row holds at ss -40 C
with the most room (0.089 LSB). The gains at 0.31 and 0.45 V agree
within 2 % at every corner, against 0.5 % in the reviewer's clean start. At
tt and ff 85 C they are lower than the reviewer's (12.7 and 7.76), because
the latch PMOS turns on at a lower drain voltage than the reviewer's trip,
and the sizing code works from ours. The noise stays below the 0.2 LSB
target at every corner, with ff 85 C at 0.188 LSB the closest. R22 is checked by the estimate, which prints the
decision common modes at 1.00 to 1.10 Vpp and interpolates decision 2 at
1.10 Vpp (0.3125 V) between the trip points at 0.31 and 0.38 V. Its tests
pass 1.12 Vpp, where decision 2 sits exactly at 0.31 V, and refuse
1.121 Vpp.

Layout and extraction of the comparator
---------------------------------------

These findings came up while the comparator's layout was drawn from the
library's primitives and its rows were moved onto the extracted netlist.
The figures are from ``signoff run signoff/sar_adc.toml`` started on
2026-12-25 at 11:56 UTC, on the extracted netlist, unless a row says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 33 8 33 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - The library's units have one finger each and every vertical crosses
       the whole bus stack. On the first extraction (``signoff extract`` and
       ``signoff sim`` of the gain bench, 11:38 UTC) each drain carried about
       85 fF of wiring, and with its own source and drain per unit the
       drains' load was about twice the schematic's. The decision took 3.5
       to 3.7 us at tt against 1.7 to 1.8 us on the schematic, and no
       decision came within the gain bench's window at ss -40 C.
     - high
     - The bias mirror copies the reference four times instead of 1.5
       times, which doubles the tail current. The decision now takes 1.85
       to 1.93 us at tt and 3.5 to 3.7 us at ss -40 C. The tail margin at
       ss -40 C falls to 11.9 mV beyond 4 kT/q.
     - ``comparator_margin_tail``, the decision-time rows of the datasheet
   * - R24
     - The node between the first inverter's NMOS and its footer floats in
       reset and keeps the last decision. On the extracted netlist, where
       the wiring couples it to the latch node, each decision leaned
       against the one before: the search at 0.31 V alternated at every
       step, every sample printed a difference of plus or minus 0.67 mV,
       and the offsets at 0.45 V took a handful of values.
     - high
     - An hv PMOS of 0.3 / 0.4 um, on in reset, holds the node at vdd. The
       lv NMOS then has no voltage across it in reset, so it leaks no more
       than before. The nominal offset on the extracted netlist is -0.21,
       -0.02 and 0.22 mV at tt, ss -40 C and ff 85 C.
     - ``comparator_offset_difference``
   * - R25
     - The library's interdigitated pair puts g1 at the bottom of its bus
       stack and g2 at the top, beside the ring. With both latch pairs drawn
       alike, o1 carried 34.1 fF of wiring and o2 32.4 fF, 4.96 % apart
       (``signoff extract`` of that layout, read by the balance bench).
     - medium
     - The latch NMOS takes its halves the other way round from the latch
       PMOS, so each latch node has one outer bus; 0.66 % apart.
     - ``comparator_latch_balance``
   * - R26
     - The offset bench's decisions on the extracted netlist take 1.85 to
       1.93 us at tt, and a decision microvolts from the trip takes up to
       2.8 us, which the 4 us period left no room for: one tt sample of the
       schematic sign-off run of 11:30 UTC, with a tail 4 % smaller, had a
       decision still open at decision 8.
     - medium
     - The period at tt is 4.5 us.
     - ``comparator_offset_sigma`` and the rows on the same bench
   * - R27
     - At the corner crossings on the extracted netlist the comparator makes
       no decision within the gain bench's 6.96 us at 0.6 V at every
       process corner, decides in the wrong sense at 0.6 V and ss -40 C,
       where the hv reset switches can't turn on, and at 0.81 V and
       ss -40 C has a tail margin 41.9 mV short of 4 kT/q and no decision
       within the window. The reference's current follows the supply (an
       hv PMOS with its gate at vss), so the bias falls about 16 times
       from 0.9 to 0.6 V at tt.
     - medium
     - None by sizes: it needs lv reset switches or a reference that does
       not follow the supply. The specification's corners are all at
       0.9 V, and its 0.6 V row is a stretch row. The cases are listed in
       the comparator note, and ``mouldkit:study:crossings`` stays pending.
     - ``make comparator-crossings``
   * - R28
     - With the gain bench's timing the comparator sits decided for about
       5 us with its drains at vdd, and the gate current of the pair and the
       neutralisation devices moves the top plates: the step difference
       between the two common modes was 0.18 LSB at ff 85 C on the
       schematic, over 0.05 LSB, and no neutralisation size mended it.
     - medium
     - clock_gen must put the comparator back in reset within 0.3 us of its
       decision (its block description), and the kickback bench resets each
       copy so. On the extracted netlist the step differences are at most
       0.00029 LSB between the plates and 0.013 LSB between the common
       modes (``signoff sim``, 12:19 UTC).
     - ``comparator_kickback_sides``, ``comparator_kickback_common_modes``
   * - R29
     - The library's pairs run each unit's gate and drain verticals side by
       side across the bus stack, so the extracted wiring couples each
       input 6.1 and 6.9 fF more to its own side's drain than to the
       other's, which the neutralisation devices do not cancel. The kick
       into the plates at the moment of decision is 0.049 to 0.086 LSB on
       the extracted netlist against 0.0004 LSB on the schematic.
     - low
     - None needed for the rows: the kick comes after the latch has
       tripped and is drawn back by the end of the cycle. A pair whose gate
       and drain verticals do not face each other would need a new bus
       order in the library.
     - the kickback bench's ``decision_dm_lsb_*`` figures
   * - R30
     - signoff's extraction gives one neutralisation unit on each drain a
       source of 26.5 um2 and 340 um, where source and drain share the net,
       so each drain carries 2.64 times its drawn diffusion area and 3.95
       times its perimeter (``benches/comparator/diffusion.py``). The
       extracted comparator is slower and quieter than the drawn one.
     - medium
     - The rows stay on signoff's netlist; the overcount is the tool row
       ``mouldkit:check:pex_shared_diffusion``, and a unit test holds the
       noise row at ff 85 C on a copy with the drains as drawn (0.150 LSB).
     - ``tests/test_comparator_diffusion.py``

