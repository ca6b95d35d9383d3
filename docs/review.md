# Review table: each finding of the design review and what answers it

| finding | answered by | state |
|---|---|---|
| DR1 bottom-plate switches | forcel_bank block bench (ratios within 0.39% at three corners); fo_ratio rows | bank shown; ratios met at tt only |
| DR2 excess phase | forcel_gm block bench: -0.02 to +0.04 ns at three corners (stand-in bias) | shown on the block |
| DR3 noise referral | pytest test_white_source_at_both_inputs_comes_back_as_itself; noise bench uses forcel.response | code tested; noise bench not run |
| DR4 NEF <= 5 | forcel_gm block bench: NEF 4.7 to 6.5 | over budget at tt and ss: pending |
| DR5 CM loops | forcel_cmfb loop and kick bench | pending: the helper stopped early; no figures |
| DR6 operating point | every post step checks supply current and node CMs (pytest test_dead_or_shifted_circuit_fails); startup bench and row | start-up fault not written: pending |
| DR7 drift states | drift bench: lone resistor and supply read-back checked in forcel.post | written, not run |
| DR8 headroom | forcel_gm block bench prints Vds - Vdsat per device | shown with stand-in bias |
| DR9 trims | trim capacitor pairs in the top | values are estimates: pending |
| DR10 next-stage supply | harness: next-stage copies on vdd_ns | done |
| DR11 budget sum | architecture | no test needed |
