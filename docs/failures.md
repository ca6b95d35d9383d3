# Design failures met, with cause and fix

- **forcel_gm excess phase 0.17 to 0.28 ns (budget +/-0.1 ns, DR2).** Cause: the input pair's Cgs/gm (W=48, L=0.5) lags the drain current. Fix: input L=0.25, with the long tails' drain capacitance as a small lead. The net delay is now -0.02 to +0.04 ns over the three corners (forcel_gm block bench, stand-in bias, 2026-12-22).
- **forcel_gm G/g_out only 34 at ss_1v62_m40 (budget 100).** Cause: the PMOS loads, W=38.4 L=4, sat within 0.17 V of Vdsat at 1.62 V, where their gds rises quickly. Fix: a lower VCM (wider input in weak inversion), and loads of W=84 L=6. The gain is now 76 at ss, 134 at tt and 144 at ff. That is still under 100 at ss, so it stays open in the budget.
- **forcel_gm NEF 8 to 12, with flicker noise dominant below 1 MHz (budget 5, DR4).** Cause: the tails (W=8, L=2) put flicker and thermal noise through R. Fix: tails of W=32 L=8, and an input of W=48. NEF is now 4.7 to 6.5 at 1 MHz, still above 5 at tt and ss.
- **forcel_bank ratio error -0.57% at ff_1v98_125 (limit 0.5%, DR1).** Cause: the switches' off-state capacitance (61 fF) and the node allowance do not follow the MIM corner. Fix: narrower switches (29.4 and 25.2 um, 35 fF) and the typical trim centred; the error is now within +/-0.39% (reported by the bank's helper, bank block bench).
- **First full-filter run died in ngspice.** Cause: the trim capacitors still had placeholder sizes, so every formula failed. Fix: first estimates in place of the placeholders; the trims still have to be set from a parasitic read-out (DR9).
- **9 of 30 mismatch samples at tt miss the 20 mV common-mode check by 3 to 8 mV.** Cause: the CMFB's offset under mismatch. Open: more DDA gain or larger DDA devices.
