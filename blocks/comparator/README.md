# comparator

**Not built yet.** Only the behavioural estimate `offset_common_mode.py` exists. The cell itself is not drawn or simulated. This note holds the design as planned and the rules its benches must check.

The comparator is a dynamic latched comparator with a low-kickback PMOS input pair (thesis, figure 4.9), neutralisation MOS capacitors, a biased tail device and buffered outputs. It compares the two top plates of the DAC. In reset the input pair is isolated from the latch, the latch nodes are pulled to vss and both outputs are high. The tail is biased from a branch of at most a few nA. The input pair, the latch and the reset switches are lv devices. The output inverters are hv, or lv with stacked NMOS, because their outputs rest high for most of the period.

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | top plates of the two capacitor arrays, common mode 0.30 to 0.47 V |
| reset | input | from clock_gen, high holds the comparator in reset |
| outp, outn | output | buffered decisions, both high in reset |
| vdd, vss | supply | 0.9 V |

## Targets

| Quantity | Specification | Design target |
|---|---|---|
| Input-referred noise | 0.3 LSB rms | 0.2 LSB rms at every corner |
| Offset sigma | 5 mV | 2.5 mV |
| Offset mean plus and minus three sigma | within 15 mV | |

Noise and offset are sized as code at all three corners. The noise is sized at ff 85 C, the worst corner, which needs about 43 fF per integrating node (design review R11).

## Offset against common mode

In switchback the comparator sees a different common mode at each decision. Decision 2 is made near 0.325 V and the last decisions near 0.45 V. Only the difference between the offsets at these common modes shapes the transfer curve, because a constant offset shifts it as a whole. The widths of codes 255, 256, 767 and 768 are set by decision 2 against decision 10. Each 0.98 mV of difference (one LSB at 1.00 Vpp full scale) widens one code of each pair by one LSB and narrows the other by as much. The DNL row therefore leaves less than half an LSB (about 0.5 mV) for this difference, before any capacitor mismatch is counted (second review of the plan, case 2).

The decision common modes below were printed by `python blocks/comparator/offset_common_mode.py` (ideal binary capacitors, vdd 0.9 V).

| Full scale | Decision 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| 1.00 Vpp | 0.4500 | 0.3250 | 0.3875 | 0.4188 | 0.4344 | 0.4422 | 0.4461 | 0.4480 | 0.4490 | 0.4495 |
| 1.05 Vpp | 0.4500 | 0.3187 | 0.3844 | 0.4172 | 0.4336 | 0.4418 | 0.4459 | 0.4479 | 0.4490 | 0.4495 |

## Rules

- The offset bench finds the trip point at the common mode of every decision, for each mismatch sample and corner. The linearity loop takes these ten offsets (`per_decision` in the estimate) with the extracted capacitor weights, and the DNL and INL rows must hold with them (second review of the plan, case 2).
- The input device of each side is drawn as N unit instances. The planted fault halves W of every unit on one side, in schematic and layout, and the expected offset n Ut ln 2 (about 20 to 27 mV) is compared with a hand calculation (design review R4).
- The .noise figure gets a second source that does not rest on it. A transient S-curve is run with a trnoise current source across drain and source of each noisy device, sized by hand from that device's gm and Id during integration (4kT * gamma * gm, with gamma for its inversion level). The probit sigma must agree with the .noise figure within 15 % (second review of the plan, case 4). The plan's other noise cross-checks can test only the trnoise source and the probit fit, because that source is sized from .noise and an S-curve run with it returns the same figure.
