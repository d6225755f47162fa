# clock_gen

**Not built yet.** Nothing of this block is drawn or simulated. This note holds the design as planned and the rules its benches must check.

clock_gen runs the conversion loop. It makes the internal clock from the comparator outputs, holds the comparator in reset between decisions (the clock feedback control), and delays every release until the DAC has settled. Every device is hv.

| Port | Direction | Description |
|---|---|---|
| outp, outn | input | comparator outputs, both high while the comparator is in reset |
| clk | input | external clock, high holds the ADC in reset |
| busy | input | from sample_logic, high from clk high until SAMPLE ends |
| done | input | from sar_logic, high once bit cell 0 has stored |
| iclk | output | internal clock to sar_logic, high while outp and outn are equal |
| reset | output | comparator reset, high holds the comparator |
| vdd, vss | supply | 0.9 V |

## Operation

The internal clock is high while both comparator outputs are equal and falls when the comparator decides. Each decision starts the release delay element, a thyristor delay with an hv PMOS current source (long L, gate at vss). The comparator is reset at once and released only when the delay has run out, so the next decision sees a settled top plate.

The clock feedback control holds the comparator and the delay element in reset while clk, BUSY or done is high. BUSY is asserted before the clk term of the hold ends. After the tenth decision done holds the loop until clk rises, and clk and BUSY hold it through reset and sampling, so a period has exactly ten decisions.

## Rules

- The release delay is sized at ss -40 C for the 256-unit step to settle to 0.25 LSB, with the bottom-plate driver and the bit-cell store included, and keeps margin at tt and ff 85 C (design review R1). The settling bench of clock_gen and sar_logic checks it at every corner.
- The comparator must be back in reset within 0.3 us of each decision, which its kickback rows assume. While it sits decided its drains are at vdd, and the gate current of the input pair and the neutralisation devices moves the top plates (the comparator note, Kickback).
- Ten bit cycles take less than 100 us at ss -40 C, with the comparator's common-source slewing after each release counted in every bit cycle (review of the changed plan, R14). The wide body-tied pair of that review needed about 5 us per decision at ss -40 C, so this budget is set by the comparator's tail current and pair size as much as by the release delay.
- The comparator and the delay element are held in reset while clk, BUSY or done is high, and BUSY must rise before the clk hold ends (design review R2, second review of the plan, case 1). Without the clk and BUSY terms the loop free-runs while clk is high, and a decision between the falling edge of clk and the arrival of BUSY stores bit 9 from the previous residue.
- The logic bench and the power bench count the decisions in every period at every corner. The count must be exactly ten.
