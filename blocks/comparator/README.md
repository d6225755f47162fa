# comparator

**Not built yet.** Only the behavioural estimate `offset_common_mode.py` exists. The cell itself is not drawn or simulated. This note holds the design as planned and the rules its benches must check.

The comparator is a dynamic latched comparator with a low-kickback PMOS input pair (thesis, figure 4.9), neutralisation MOS capacitors, a biased tail device and buffered outputs. It compares the two top plates of the DAC. In reset the input pair is isolated from the latch, the latch nodes are pulled to vss and both outputs are high. The tail is biased from a branch of at most a few nA. The input pair and the latch are lv devices. The switches that pull nodes to vss in reset and the output inverters are hv, because an lv switch's off current at ff 85 C is about 4 % of the pair's integration current and the outputs rest high for most of the period (the device-flavour note).

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | top plates of the two capacitor arrays, common mode 0.30 to 0.47 V |
| reset | input | from clock_gen, high holds the comparator in reset |
| outp, outn | output | buffered decisions, both high in reset |
| vdd, vss | supply | 0.9 V |

## Targets

| Quantity | Specification | Design target |
|---|---|---|
| Input-referred noise | 0.3 LSB rms | 0.2 LSB rms at every corner, at 0.325 and 0.45 V |
| Offset sigma | 5 mV | 2.5 mV |
| Offset mean plus and minus three sigma | within 15 mV | |
| Offset difference, 0.325 V against 0.45 V | | 0.1 mV sigma at every corner |

Noise and offset are sized as code at all three corners. The noise is sized at ff 85 C, the worst corner, which needs about 43 fF per integrating node (design review R11). The latch offset reaches the input divided by the pair's gain at the latch trip, which differs between decisions. With the gains of the body-tied pair of the review of the changed plan (R14, 3.3 at decision 2 and 5.9 at decision 10), the latch must stay below about 0.7 mV sigma for the offset difference to meet its target.

## Headroom

The input pair and the tail must stay in saturation from 0.30 to 0.47 V of input common mode, and the two ends are tight at opposite corners. At the top, with the kit's models (ngspice 45, lv PMOS W = 5 um, L = 0.5 um, ng = 4, well at vdd), the pair needs 0.39 V of source-gate voltage for 100 nA at ss -40 C. At 0.47 V the common source then sits at 0.86 V and leaves the tail about 40 mV, so the tail loses its output resistance and the offset follows the common mode (review of the changed plan, R13). At the bottom, a wide pair at ff 85 C conducts with almost no source-gate voltage, and at 0.325 V its common source falls to the latch threshold (0.30 V at ff 85 C). The pair then ends integration in triode and its gain at the latch trip drops (R14).

The wells of the input pair stay at vdd. Tying them to the common source gains only 6 to 24 mV at the top of the range and loses about 85 mV at the bottom (R14).

## Offset against common mode

In switchback the comparator sees a different common mode at each decision. Decision 2 is made near 0.325 V and the last decisions near 0.45 V. Only the difference between the offsets at these common modes shapes the transfer curve, because a constant offset shifts it as a whole. The widths of codes 255, 256, 767 and 768 are set by decision 2 against decision 10. Each 0.98 mV of difference (one LSB at 1.00 Vpp full scale) widens one code of each pair by one LSB and narrows the other by as much. The DNL row therefore leaves less than half an LSB (about 0.5 mV) for this difference, before any capacitor mismatch is counted (second review of the plan, case 2).

The decision common modes below were printed by `python blocks/comparator/offset_common_mode.py` (ideal binary capacitors, vdd 0.9 V).

| Full scale | Decision 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| 1.00 Vpp | 0.4500 | 0.3250 | 0.3875 | 0.4188 | 0.4344 | 0.4422 | 0.4461 | 0.4480 | 0.4490 | 0.4495 |
| 1.05 Vpp | 0.4500 | 0.3187 | 0.3844 | 0.4172 | 0.4336 | 0.4418 | 0.4459 | 0.4479 | 0.4490 | 0.4495 |

## Rules

- For each mismatch sample and corner the linearity bench finds the trip point at 0.325, 0.39 and 0.45 V of common mode. The loop interpolates each decision's offset from these three (an `OffsetCurve` of three points in the estimate) and takes the extracted capacitor weights, and the DNL and INL rows must hold with them (second review of the plan, case 2). The offset bench finds the trip point at 0.45 V for the offset rows, and the same search at 0.325 V prints the offset difference.
- Each trip point is found in one transient. The comparator decides once per step, and the bench's own search sets the input for the next decision, so the setup is paid once per search and not once per step (review of the changed plan, R16).
- At the trimmed full scale decision 2 lies below 0.325 V (0.321 V at 1.03 Vpp, 0.3175 V at 1.06 Vpp). The estimate's `OffsetCurve` refuses a common mode outside its table, and the plan does not yet say whether the bench extrapolates 4 to 8 mV there or moves its lowest trip point, so this is still open.
- The sizing code holds the tail's drain-source margin at 0.47 V and ss -40 C, and the pair's source-drain margin at the latch trip at 0.30 V and ff 85 C (review of the changed plan, R13 and R14). The operating-point bench prints both margins at every corner.
- The sizing code counts the common-source slewing after each release into the bit cycle. Ten bit cycles must take less than 100 us at ss -40 C, so the tail current and the pair size are bounded by clock_gen's conversion time as well (review of the changed plan, R14).
- The offset-difference and noise benches run at 0.325 V and at 0.45 V of common mode, at every corner (review of the changed plan, R14).
- The input device of each side is drawn as N unit instances. The planted fault halves W of every unit on one side, in schematic and layout, and the expected offset n Ut ln 2 (about 20 to 27 mV) is compared with a hand calculation (design review R4).
- The .noise figure gets a second source that does not rest on it. A transient S-curve is run with a trnoise current source across drain and source of each noisy device, sized by hand from that device's gm and Id during integration (4kT * gamma * gm, with gamma for its inversion level). The probit sigma must agree with the .noise figure within 15 % (second review of the plan, case 4). The plan's other noise cross-checks can test only the trnoise source and the probit fit, because that source is sized from .noise and an S-curve run with it returns the same figure.
