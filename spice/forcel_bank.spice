* forcel_bank: one node pair's capacitor bank, as two grounded halves (DR1).
*
* Per side (TP to VSS, and separately TN to VSS, so the sides mismatch
* independently): Ca fixed, Cb switched in by EN_B, Cc by EN_C.
* Top plates (c0) on the node, bottom plates (c1) to VSS; Cb and Cc are
* switched at their bottom plates by a transmission gate whose far side is
* VSS, so the NMOS has the full supply as gate drive.
*
* Unit U = sky130_fd_pr__cap_mim_m3_1, w = l = 19.81 um:
*   2 fF/um2 * (19.81 + 0.15)^2 = 0.7968 pF  (= 5.578 pF / 7).
* Shares per side Ca : Cb : Cc = 7 : 7 : 6 units, so that the node totals are
*   mode 3 = 7 U, mode 2 = 14 U, mode 1 = 20 U  (1 : 2 : 2.857),
* each including the fixed capacitance X that the rest of the node adds.
* Cb and Cc are (n - 1) full units plus one trimmed unit:
*   Cb last unit = U + Coff_b  (its switch, open, adds Coff_b in mode 3,
*                  so the mode 2 - mode 3 step is exactly 7 U)
*   Cc last unit = U + Coff_c  (likewise for the mode 1 - mode 2 step, 6 U)
* Coff = open-switch capacitance (NMOS drain junction and overlap, PMOS drain
* junction) in series with the MIM: 18.9 fF (Cb) and 16.0 fF (Cc) at tt,
* read from the block bench (16.9/14.5 at ss_1v62_m40, 22.9/19.6 at
* ff_1v98_125).
* Ca is the trim (review FC3): it is what is left of 7 U once the rest of the
* node, X, is counted, so it is set from the nodecap bench (each node's
* Im(Y)/w at fo from the assembled filter) on the filter that is signed off,
* with the drawn pole's extraction. There X is about 1.23 pF a side per pole in
* mode 3 at tt (cell junctions and gates 0.49 pF; the drawn pole's wiring, node
* shields and the plate-to-plate capacitance that Magic extracts over each MIM
* unit, about 35 fF a unit), so Ca is 6 units of 18.5 um and one of 11.49 um,
* which centre fo3/fo1 over the corners (2.8074 at ff_1v98_125, 125 C, 1.62 V
* to 2.9007 at ss_1v62_m40; signoff run on the extracted pole, 2026-12-22). X is
* not MIM and does not follow the MIM's +12.6% (cap high, ss) and -11.9% (cap
* low, ff), so fo3/fo1 moves by about +/-1.6% over corners, supply and
* temperature; on the schematic alone, with the smaller X, this Ca leaves
* fo3/fo1 about 8% high.
* The drawn Ca units are smaller than Cb's and Cc's; the MIM's corner edge
* (dw 0.15 +/- 0.095 um) moves their area ratio by 0.05% at most.
*
* >>> TRIM: XCA1 (6 units) and XCA7 (one unit) below. To move the mode 3
* >>> total by dC, change their area, 2 fF/um2 * (w + 0.15)^2 a unit, by dC,
* >>> and draw the same sizes in layout/forcel_pole_bank.tcl (LVS checks it).
*
* Switch NMOS: the admittance's phase off 90 degrees is about
* omega * Ron * Cb^2 / Ctotal: in mode 2 at fo + fc = 4.64 MHz, 0.2 degree
* allows Ron <= 42 Ohm. 29.4 um / 0.15 um gives about 27 Ohm (0.12 degree at
* tt, 0.14 at ss_1v62_m40): wide enough for 30% margin, no wider, because
* Coff grows with W and, being fixed against the MIM's corners, moves the
* ratios (49 um gave r31 -0.57% at ff). The Cc switch is 6/7 of it (25.2 um)
* for the same Ron * C: 2.1 um fingers, two per MIM unit. Even finger count:
* the bottom plate is on the interior drains (nf/2 regions), the smaller side.
* Switch PMOS: at VSS its V_GS is about 0 when on, so it carries almost
* nothing; it is the specification's transmission gate, at the minimum
* 0.42 um so its n-well junction adds little to Coff.
* An open switch leaves its bottom plate floating: the NMOS and PMOS drain
* junctions and off channels give it a DC path, and it settles where their
* leakages balance (about 1 mV ff_1v98_125, 0.2 V tt, 0.8 V ss_1v62_m40).
* Anywhere from 0 to 0.8 V moves the ratios by at most 0.17%, and the
* corners' own levels are the adverse ends.
*
* Junction areas: 0.29 um contacted diffusion per region; drains interior
* (nf/2 regions), sources nf/2 + 1 regions; perimeters include the gate edge.

.subckt forcel_bank TP TN EN_B EN_BB EN_C EN_CB VDD VSS

* ---------------- TP side ----------------
* Ca, the trim: 6 units of 18.5 um + 1 of 11.49 um (see above)
XCA1P TP  VSS sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5 mult=6 m=6
XCA7P TP  VSS sky130_fd_pr__cap_mim_m3_1 w=11.49 l=11.49 mult=1 m=1
* Cb: 6 full units + 1 unit enlarged by Coff_b (0.8157 pF); bottom plate BBP
XCB1P TP  BBP sky130_fd_pr__cap_mim_m3_1 w=19.81 l=19.81 mult=6 m=6
XCB7P TP  BBP sky130_fd_pr__cap_mim_m3_1 w=20.05 l=20.05 mult=1 m=1
* Cc: 5 full units + 1 unit enlarged by Coff_c (0.8128 pF); bottom plate BCP
XCC1P TP  BCP sky130_fd_pr__cap_mim_m3_1 w=19.81 l=19.81 mult=5 m=5
XCC6P TP  BCP sky130_fd_pr__cap_mim_m3_1 w=20.01 l=20.01 mult=1 m=1
* Cb switch: 14 x 2.1 um = 29.4 um, Ron about 27 Ohm; drain = 7 interior regions
XMNBP BBP EN_B  VSS VSS sky130_fd_pr__nfet_01v8 w=29.4 l=0.15 nf=14
+ ad=4.263 pd=33.46 as=4.872 ps=38.24
* transmission-gate PMOS, minimum width (no drive at VSS)
XMPBP BBP EN_BB VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 pd=1.42 as=0.1218 ps=1.42
* Cc switch: 12 x 2.1 um = 25.2 um, 6/7 of the Cb switch (same Ron * C)
XMNCP BCP EN_C  VSS VSS sky130_fd_pr__nfet_01v8 w=25.2 l=0.15 nf=12
+ ad=3.654 pd=28.68 as=4.263 ps=33.46
XMPCP BCP EN_CB VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 pd=1.42 as=0.1218 ps=1.42

* ---------------- TN side: the same, separate devices ----------------
XCA1N TN  VSS sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5 mult=6 m=6
XCA7N TN  VSS sky130_fd_pr__cap_mim_m3_1 w=11.49 l=11.49 mult=1 m=1
XCB1N TN  BBN sky130_fd_pr__cap_mim_m3_1 w=19.81 l=19.81 mult=6 m=6
XCB7N TN  BBN sky130_fd_pr__cap_mim_m3_1 w=20.05 l=20.05 mult=1 m=1
XCC1N TN  BCN sky130_fd_pr__cap_mim_m3_1 w=19.81 l=19.81 mult=5 m=5
XCC6N TN  BCN sky130_fd_pr__cap_mim_m3_1 w=20.01 l=20.01 mult=1 m=1
XMNBN BBN EN_B  VSS VSS sky130_fd_pr__nfet_01v8 w=29.4 l=0.15 nf=14
+ ad=4.263 pd=33.46 as=4.872 ps=38.24
XMPBN BBN EN_BB VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 pd=1.42 as=0.1218 ps=1.42
XMNCN BCN EN_C  VSS VSS sky130_fd_pr__nfet_01v8 w=25.2 l=0.15 nf=12
+ ad=3.654 pd=28.68 as=4.263 ps=33.46
XMPCN BCN EN_CB VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 pd=1.42 as=0.1218 ps=1.42

.ends forcel_bank
