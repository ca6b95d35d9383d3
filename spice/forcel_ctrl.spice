* forcel_ctrl: mode decode, from sky130_fd_sc_hd kit cells.
*   EN_B = S1 | S2    EN_BB = !EN_B
*   EN_C = S2         EN_CB = !EN_C
*   mode 1 = S1 S2 = 11, mode 2 = 10, mode 3 = 00; the unspecified 01 maps
*   to mode 1.
* Load: 8 banks x 2 sides. EN_B drives 16 NMOS gates of 29.4 um x 0.15 um
* (470 um, about 0.8 pF with overlaps), EN_C 16 of 25.2 um (403 um, about
* 0.7 pF): each from an inv_4, which switches them in a few ns (the bench
* prints the delay). EN_BB and EN_CB drive 16 PMOS gates of 0.42 um (about
* 15 fF) plus one inv_4 input: a nor2_2 and an inv_2 are ample, and they set
* the complements first, so each complement pair comes out of one chain.
* The levels are static (a mode is set once); delay only needs to be short.

.subckt forcel_ctrl S1 S2 EN_B EN_BB EN_C EN_CB VDD VSS
* EN_BB = !(S1 | S2)
x1 S1 S2  VSS VSS VDD VDD EN_BB sky130_fd_sc_hd__nor2_2
* EN_B = !EN_BB, drives the 16 large Cb-switch gates
x2 EN_BB  VSS VSS VDD VDD EN_B  sky130_fd_sc_hd__inv_4
* EN_CB = !S2
x3 S2     VSS VSS VDD VDD EN_CB sky130_fd_sc_hd__inv_2
* EN_C = !EN_CB, drives the 16 large Cc-switch gates
x4 EN_CB  VSS VSS VDD VDD EN_C  sky130_fd_sc_hd__inv_4
.ends forcel_ctrl
