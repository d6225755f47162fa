# sample_logic

**Not built yet.** Nothing of this block is drawn or simulated. This note holds the design as planned and the rules its benches must check.

sample_logic turns the falling edge of clk into the SAMPLE pulse for both bootstrapped switches and the BUSY signal for the clock feedback control in clock_gen. It is the XOR and NAND pulse generator of the thesis (section 4.5) with a thyristor delay element. Every device is hv, and the delay element's current source is an hv PMOS with long L and its gate at vss.

| Port | Direction | Description |
|---|---|---|
| clk | input | external clock, 1 kHz, 50 % duty |
| sample | output | to both bootstrap_switch cells, high while the top plates track the input |
| busy | output | to clock_gen, high while clk is high and until SAMPLE ends |
| vdd, vss | supply | 0.9 V |

## Operation

The falling edge of clk raises SAMPLE at once and starts the delay element. When the delayed clock arrives, SAMPLE falls and BUSY is released, and the comparator may start. SAMPLE is never high while clk is high.

BUSY is high during reset as well, as in the thesis (section 4.1). It is formed from clk and the delayed clock, so it stays high through the falling edge of clk with no gap.

## Rules

- The SAMPLE width T meets W * T >= 6.9 * (Ron * W) * 5.8 pF at ss -40 C and vin = 0.7 V, with the boost that the bootstrap capacitor really gives (design review R12). The tracking bench of bootstrap_switch checks the tracked value at vin = 0.7 V at ss -40 C.
- BUSY is high whenever clk is high and stays high until SAMPLE has ended, with no glitch at the falling edge of clk (second review of the plan, case 1). It must reach clock_gen before the clk term of the comparator hold ends.
