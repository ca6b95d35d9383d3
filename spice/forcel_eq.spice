* forcel_eq: node 2's matching capacitance, MOS gate capacitance to VSS (one a node side)
* Node 1 carries, per pole and side, capacitance that node 2 lacks: three more
* cell outputs (drain junctions and overlaps), a cell input and a CMFB input
* (gates), and more wiring; node 2 takes it here so the three node totals keep
* 1 : 2 : 1. That part moves with the MOS corner, not the MIM one: the node-2
* shortfall it fills read 267.0 / 262.2 / 263.2 fF a pole at ss_1v62_m40 /
* tt_1v80_27 / ff_1v98_125 (+1.8% / -, +0.4%), against a MIM's +12.8% / -12.0%.
* An NMOS gate in inversion follows it best: +0.7% / -0.9% over those corners,
* where a gate-off drain junction (forcel_gm's loads or cascodes) moves +9%
* / -8% (signoff sim nodecap with the drawn pole, and a lone-device deck, 2026-12-23).
.subckt forcel_eq NODE VSS
* gate on the node (VCM, about 1.07 V: 0.4 V or more over threshold at every
* corner, so Cox*W*L with no depletion dip; the swing stays in inversion),
* source, drain and body on VSS: no DC path, so it leaks nothing into the
* node's common mode and adds no noise; a gate, not a diode, so it does not
* change with the node's voltage as a junction would.
* Size: 530 fF at tt (7.65 fF/um2 with its edges), the two poles of node 2
* together (265 fF a pole, the nodecap bench at tt on the drawn pole); two
* fingers of W=4 for a near-square device; L=8.66 in place of a finer W so
* the channel's series resistance (a few kOhm) keeps its loss far under the
* node's (wC/g over 10^4 at 5 MHz).
XM1 VSS NODE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8.66 nf=1 m=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends forcel_eq
