# comparator

The comparator is a dynamic latched comparator with an lv PMOS input pair, neutralisation capacitors, a biased tail and buffered outputs, after the thesis (figure 4.9). It compares the two top plates of the DAC once per bit cycle. The schematic is comparator.spice. The layout is drawn from the library's primitives by layout.py (`make build`), and the comparator's rows are held on its extracted netlist.

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | top plates of the two capacitor arrays, common mode 0.30 to 0.47 V |
| reset | input | from clock_gen, high holds the comparator in reset |
| idle | input | high while the converter idles, from done until the falling edge of clk; switches the tail off |
| outp, outn | output | buffered decisions, both high in reset; inp > inn makes outn fall |
| vdd, vss | supply | 0.9 V |

## Design

The input pair has 4 units per side of lv PMOS w=5u l=0.5u ng=4 (W = 20 um per side), with the wells at vdd. The reference current, about 0.9 nA at tt, is set by one hv PMOS of 0.15/300 um with its gate at vss and flows into an hv NMOS diode of 4/4 um. An hv NMOS mirror of 16/4 um copies it four times into the tail's diode, an lv PMOS of 2/4 um, and the tail is 28 units of that diode (w=56u l=4u ng=28). The bias branch is always on. An lv PMOS switch between the tail and the common source turns the tail off while idle is high.

In reset, hv NMOS switches hold the pair's drains and the latch nodes at vss, and the tail current flows through the pair into them. Every integration therefore starts from the tail's steady state, with no charge stored on the common source or the drains (review of the comparator plan, R18). The thesis's isolation switches P3 and P4 are left out, because with the drains held at vss a PMOS switch between the pair and the latch would have no gate drive at release (the device-flavour note). The pair's drains feed the sources of the latch PMOS directly.

When reset falls, the pair's currents integrate on its drains, about 130 fF each on the schematic and 220 fF on the extracted netlist. That capacitance is the pair's own, lv PMOS MOS capacitors of 9/1 um, the neutralisation devices, lv PMOS of 10/0.4 um from each drain to the opposite input, and the wiring. The latch (lv PMOS 1/0.5 um with their sources on the drains, lv NMOS 1/0.5 um) regenerates once the drains have risen far enough. Each latch node drives an lv inverter (NMOS 1/0.5 um, PMOS 0.15/0.5 um) and then two plain hv inverters. The thesis stacks the NMOS of its output inverters against leakage; an hv NMOS leaks only picoamps here, and a stack's inner node fell below ground after each decision (the comparator note). The first inverter's NMOS is sized like the latch NMOS and sees the winning node as soon as the latch does. An hv NMOS footer under it is off in reset and keeps the lv device from leaking while the outputs rest high, and an hv PMOS of 0.3/0.4 um holds the node between them at vdd in reset, so that it keeps nothing of the last decision.

The reset switches and the later output inverters are hv, because an lv switch's off current at ff 85 C is about 4 % of the pair's integration current and the outputs rest high for most of the period (the device-flavour note).

## Layout

layout.py stacks the blocks about one vertical axis: the input pair (common-centroid, 16 units of 1.25/0.5 um per side), the neutralisation devices (interdigitated with a source per half), the integration capacitors, the latch PMOS (a source per half) and the latch NMOS, a row each of our own NMOS and PMOS switches and inverters, the idle switch, the tail mirror (1 : 28), the hv NMOS bias mirror (1 : 4) and the 300 um reference at the bottom. Each block sits in its own guard rings. Nets that join blocks run on vertical Metal3 spines, mirrored nets at mirrored positions, and the top cell labels every spine. The group file lists the seven matched groups for the layout-rule script, and the bench comparator_balance prints the extracted wiring capacitance of o1 and o2, which must agree within 2 %.

## Targets

| Quantity | Specification | Design target |
|---|---|---|
| Input-referred noise | 0.3 LSB rms | 0.2 LSB rms at every corner, at 0.31 and 0.45 V |
| Offset sigma | 5 mV | 2.5 mV |
| Offset mean plus and minus three sigma | within 15 mV | |
| Offset difference, 0.31 V against 0.45 V | | 0.1 mV sigma at every corner |

Noise and offset are sized as code at all three corners (sizing.py). Noise is worst at ff 85 C, where gm/Id and the latch threshold are lowest. The latch target is derived from the gains that the gain bench measures at 0.31 and 0.45 V, because the latch offset reaches the input divided by the pair's gain at the latch trip (review of the comparator plan, R19).

## Headroom

The input pair and the tail must stay in saturation from 0.30 to 0.47 V of input common mode, and the two ends are tight at opposite corners. At the top, the pair's source-gate voltage at ss -40 C grows with its current. At 100 nA per side the common source would sit at 0.86 V at 0.47 V and leave the tail about 40 mV. The tail would then lose its output resistance, and the offset would follow the common mode (review of the changed plan, R13). At the bottom, a wide pair at ff 85 C conducts with almost no source-gate voltage. Its common source then falls towards the drains at the latch trip, and the pair ends integration in triode (R14).

The wells of the input pair stay at vdd. Tying them to the common source gains only 6 to 24 mV at the top of the range and loses about 85 mV at the bottom (R14).

The operating-point bench gave these margins in the sign-off run of 2026-12-25 at 10:00 UTC, on the schematic (the comparator note).

| Margin | tt 27 C | ss -40 C | ff 85 C |
|---|---|---|---|
| Tail drain-source voltage in reset, 0.47 V common mode | 204 mV | 107 mV | 300 mV |
| Pair source-drain voltage at the latch trip, 0.30 V common mode | 224 mV | 222 mV | 225 mV |

## Offset against common mode

In switchback the comparator sees a different common mode at each decision. Decision 2 is made at 0.45 V minus an eighth of the full scale, which is 0.325 V at 1.00 Vpp and 0.3125 V at 1.10 Vpp, the largest full scale the trim may reach. The last decisions are made near 0.45 V. Only the difference between the offsets at these common modes shapes the transfer curve, because a constant offset shifts it as a whole. The widths of codes 255, 256, 767 and 768 are set by decision 2 against decision 10. Each 0.98 mV of difference (one LSB at 1.00 Vpp full scale) widens one code of each pair by one LSB and narrows the other by as much. The DNL row therefore leaves less than half an LSB (about 0.5 mV) for this difference, before any capacitor mismatch is counted (second review of the plan, case 2).

The table below was printed by `python blocks/comparator/offset_common_mode.py` (ideal binary capacitors, vdd 0.9 V). The last column is the worst DNL when the trip point at 0.31 V lies 0.1 mV below those at 0.38 and 0.45 V, with every decision's offset interpolated from the three. The estimate refuses a common mode outside its trip points, so every row shows that no decision is extrapolated. The lowest trip point holds decision 2 up to 1.12 Vpp.

| Full scale | Decision 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | Worst DNL (LSB) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.00 Vpp | 0.4500 | 0.3250 | 0.3875 | 0.4188 | 0.4344 | 0.4422 | 0.4461 | 0.4480 | 0.4490 | 0.4495 | 0.080 |
| 1.03 Vpp | 0.4500 | 0.3213 | 0.3856 | 0.4178 | 0.4339 | 0.4420 | 0.4460 | 0.4480 | 0.4490 | 0.4495 | 0.083 |
| 1.05 Vpp | 0.4500 | 0.3187 | 0.3844 | 0.4172 | 0.4336 | 0.4418 | 0.4459 | 0.4479 | 0.4490 | 0.4495 | 0.085 |
| 1.06 Vpp | 0.4500 | 0.3175 | 0.3838 | 0.4169 | 0.4334 | 0.4417 | 0.4459 | 0.4479 | 0.4490 | 0.4495 | 0.086 |
| 1.10 Vpp | 0.4500 | 0.3125 | 0.3812 | 0.4156 | 0.4328 | 0.4414 | 0.4457 | 0.4479 | 0.4489 | 0.4495 | 0.090 |

## Rules

- For each mismatch sample and corner the linearity bench finds the trip point at 0.31, 0.38 and 0.45 V of common mode. The loop interpolates each decision's offset from these three (`trip_points` in the estimate) and takes the extracted capacitor weights, and the DNL and INL rows must hold with them (second review of the plan, case 2, and review of the comparator plan, R22).
- Each trip point is found in one transient by the bench's own successive approximation. The comparator decides once per period, and the search sets the input for the next decision from the last, so the setup is paid once per search (review of the changed plan, R16). The offset bench makes 12 decisions from a 32 mV step at 0.45 V, then 8 decisions from a 1 mV step about that trip point at 0.31 V, and prints `offset_mv`, `offset_031_mv` and `difference_mv`. Its period is 4, 8 and 3 us at tt, ss -40 C and ff 85 C, and a 100 uV ramp over each decision keeps one that starts microvolts from the trip point from hanging. No figure is printed for a search with a decision left open before its last two steps, nor a difference of 1.9 mV or more, which lies at the edge of the second search's reach. The sample then fails.
- The offset-difference row (`comparator_offset_difference`) is a check of the operating point. It fails on a release dump or a pair in triode. The kit's mismatch model varies only delvto, factuo and dw/dl, none of which depends on the source-well voltage. The comparator note bounds the body-bias term by hand (review of the comparator plan, R21).
- The operating-point bench prints the tail's drain-source voltage in reset at 0.47 V and the pair's source-drain voltage at the latch trip at 0.30 V, at every corner. Our own rows `comparator_margin_tail` and `comparator_margin_pair` require each margin to exceed 4 kT/q at the corner's temperature, where a device in weak inversion carries 98 % of its saturated current (review of the changed plan, R13 and R14).
- The gain bench measures the gain at the latch trip and the time from release to trip in the real transient, at 0.31 and 0.45 V and every corner, for the first decision after the tail comes on and for a later one (R18). It also prints the time from release to decision, which counts into the conversion time. Ten bit cycles must take less than 100 us at ss -40 C (R14).
- The noise bench integrates .noise at the integration-phase operating point over the integration window and adds the reset switches' kT/C as a hand term 2kT/(C G^2). The window, the gain G at the trip and the drains' capacitance C come from a transient in the same deck. The post script prints each part (`noise_pair_*`, `noise_ktc_hand_*`) and the total at 0.31 and 0.45 V, and `noise_lsb` is the larger total (review of the comparator plan, R20).
- The .noise figure gets a second source that does not rest on it. A transient S-curve is run with a trnoise current source across drain and source of each noisy device, sized by hand from that device's gm and Id during integration (4kT * gamma * gm, with gamma for its inversion level). The probit sigma must agree with the .noise figure within 15 % (second review of the plan, case 4). Both carry the same hand kT/C term, and the sums are compared as well as the parts without it.
- The planted fault `comparator_input_w_halved` halves W of every input unit of one side, in schematic and layout. The expected systematic offset n Ut ln 2 (about 18 mV at ss -40 C and 27 mV at ff 85 C) is compared with a hand calculation within 30 % (design review R4, review of the comparator plan).
