# sar_logic

**Not built yet.** Nothing of this block is drawn or simulated. This note holds the design as planned and the rules its benches must check.

sar_logic holds the state of the conversion, stores the comparator decisions, drives the bottom plates of both capacitor arrays and presents the code. It follows the thesis (sections 4.11 and 4.12). Every device is hv.

| Port | Direction | Description |
|---|---|---|
| clk | input | external clock, high resets the shift register and the bit cells |
| iclk | input | internal clock from clock_gen |
| outp, outn | input | comparator decisions |
| bottom_p[8:0], bottom_n[8:0] | output | bottom-plate drivers of the 256- to 1-unit groups on each side |
| d[9:0] | output | output code, static from done until clk rises |
| done | output | high once bit cell 0 has stored, to clock_gen and out of the ADC |
| vdd, vss | supply | 0.9 V |

## Operation

Ten C2MOS flip-flops form a shift register that clk resets (every Q high). On each iclk edge a low moves one stage along and enables the next bit cell. A bit cell contains D-latches, tri-state inverters and masking gates, so only the cell in use loads the comparator outputs.

Sampling leaves the 256-unit groups at vdd and every other group at vss. After the first decision the 256-unit group on the higher side falls to vss. After decisions two to nine the next group on the lower side rises to vdd. The tenth decision is only stored.

## Rules

- Every node that holds after done is static (a clocked feedback inverter or a keeper), because a disabled hv C2MOS stage holds a 0 for only about 90 us at ff 85 C (design review R6). A 500 us hold bench runs at ff 85 C, and the power bench, which runs a whole period from the reset state, reads the code just before clk rises.
- done feeds the clock feedback control in clock_gen and stops the loop after the tenth decision (design review R2).
- The bit-cell store and the driver delay count in clock_gen's release delay (design review R1).
- done rises only after bit cell 0 has stored (second review of the plan, case 3). At every corner the logic bench compares d with the comparator's ten decisions at the rising edge of done and again just before clk rises. No specification row sees a lost or late last bit.
- The shift register leaves reset at the falling edge of clk, while BUSY still holds the comparator through clock_gen, so no iclk edge reaches the register before sampling has ended (second review of the plan, case 1).
