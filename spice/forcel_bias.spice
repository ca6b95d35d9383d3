* forcel_bias: the constant-gm bias of Forcel with its start-up (architecture sections 2 and 4).
*
* A beta multiplier on res_high_po sets the unit current I_U = 4.167 uA at tt
* (2.98 uA at ss_1v62_m40 and 6.11 uA at ff_1v98_125: a PTAT current over R,
* so gm of the cells' input pairs, and G with it, tracks 1/R). The bias draws
* 12.1 I_U: 50.4 uA at tt, start-up included. Its four lines, per slice of the cells:
*   VBN  gate of an nfet_01v8 W=5.333 L=8 diode at I_U (here 3 slices at 3 I_U)
*   VBP  gate of a pfet_01v8_lvt W=17.5 L=6 diode at I_U (here 4 slices at 4 I_U)
*   VBC  the NMOS cascode gate, VCM + 0.39 to 0.43 V
*   VCM  the common mode, 1.06 to 1.10 V over process, 1.62 to 1.98 V and -40 to 125 C
* Fewer, larger reference diodes carry several I_U, so the lines charge their
* 80 pF (VBN) and 150 pF (VBP) of gates in about 10 us.
*
* The unit current I_U flows in the resistor string from node SR0 to VSS:
* 11 equal res_high_po segments, w=1.41 l=3.76 each (the segment of the
* transconductors' degeneration), 12.58 kOhm in all at tt. A lone copy of that
* string, fed a known current, reads I_U = V(SR0)/R in the same run.
*
* Start-up: while VCM is low the weak MS1 pulls X up and MS3 draws a few uA out
* of the core's PMOS diode (PG, a node of the core only, not a line): the core
* starts. MS2 mirrors the core's NMOS diode and pulls X down as soon as the core
* conducts, and once VCM is up MS1 is off, so the branch draws about 0.2 nA at
* tt and 19 nA at ff_1v98_125. The lines then follow the core at controlled
* currents: VBN charges from a PMOS mirror, VBP is pulled down by an NMOS on VBN,
* so the load line comes on only as fast as the tail line and never below its
* working level.
*
* Junction areas are single-finger estimates (0.29 um of diffusion a side); the
* drawn block replaces them.
.subckt forcel_bias VBN VBC VBP VCM VDD VSS
* ---- core: beta multiplier, K = 4, both branches at I_U
* NMOS pair at L=4 in weak inversion (gm/ID about 21 at tt): I_U is set by the
* string; L=4 keeps the drain-voltage effect on I_U to 2 to 4% over 1.62 to 1.98 V;
* W=43 centres I_U on 4.167 uA at tt
XMN1 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=43 l=4 ad=12.47 as=12.47 pd=86.58 ps=86.58
XMN2 PG NG SR0 VSS sky130_fd_pr__nfet_01v8 w=172 l=4 ad=49.88 as=49.88 pd=344.58 ps=344.58
* the string, 11 segments w=1.41 l=3.76 from SR0 to VSS; SR0 carries exactly I_U
XRB0  SR0  SR1  VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XRB1  SR1  SR2  VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XRB2  SR2  SR3  VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XRB3  SR3  SR4  VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XRB4  SR4  SR5  VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XRB5  SR5  SR6  VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XRB6  SR6  SR7  VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XRB7  SR7  SR8  VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XRB8  SR8  SR9  VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XRB9  SR9  SR10 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XRB10 SR10 VSS  VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
* PMOS mirror unit W=35 L=6 LVT (one per I_U): long L for matching and output
* resistance, twice the load's width so that Vdsat stays near 0.16 V
XMP3 PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=35 l=6 ad=10.15 as=10.15 pd=70.58 ps=70.58
XMP4 NG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=35 l=6 ad=10.15 as=10.15 pd=70.58 ps=70.58
* ---- start-up (acts at DC; off once VCM is up)
* MS1: weakest pull-up (under 1 uA when on); its gate on VCM turns it off in the
* working state. MS2: 1.5 copies of MN1, outruns MS1 as soon as the core
* conducts. MS3: long and narrow, draws only 2 to 5 uA from PG, a small push
* (W=0.5: the kit's nfet_01v8 at W=0.42 L=20 is broken at ss and 125 C)
XMS1 X VCM VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS2 X NG VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMS3 PG X VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ---- VBN: three PMOS units into three tail slices (3 I_U = 12.5 uA charges 80 pF
* of tail gates in about 5 us)
XMPN VBN PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=105 l=6 ad=30.45 as=30.45 pd=210.58 ps=210.58
XMNB VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* ---- VBP: four tail slices on VBN pull 4 I_U out of four load slices (16.7 uA for
* 150 pF); gated by VBN, so the loads come on with the tails, never ahead of them
XMNP VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=21.333 l=8 ad=6.19 as=6.19 pd=43.25 ps=43.25
XMPB VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=70 l=6 ad=20.3 as=20.3 pd=140.58 ps=140.58
* ---- VCM = (1 + RA1/RA2) VGS(XA): a shunt regulator, low impedance (39 kOhm) for
* the 7 pF of input and CMFB gates. XA (W=8 L=8 at about 3 uA) sits where its VGS
* hardly moves with temperature at a PTAT current, so VCM stays at 1.06 to 1.10 V
* over process, supply and temperature; RA1/RA2 = 0.56 (w=0.35, about 1 uA)
XMPA VCM PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=35 l=6 ad=10.15 as=10.15 pd=70.58 ps=70.58
XXA  VCM GA VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRA1 VCM GA VSS sky130_fd_pr__res_high_po w=0.35 l=420
XRA2 GA VSS VSS sky130_fd_pr__res_high_po w=0.35 l=750
* ---- VBC feeder: VBC sits 0.16 V under VDD at 1.62 V, so it is fed by an LVT
* PMOS in weak inversion (W/L = 30, Vdsat about 0.09 V), mirrored from a tail slice
XMNE PW VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5.333 l=8 ad=1.547 as=1.547 pd=11.246 ps=11.246
XMPE PW PW VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMPC VBC PW VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
* ---- VBC = (1 + RC1/RC2) VGS(XB), the same device as XA, so VBC - VCM = 0.40 V
* follows VGS: it centres the NMOS cascode's drain between the input device's
* and its own saturation limits (>= 0.1 V each with 0.1 V swing, every corner)
XXB  VBC GB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRC1 VBC GB VSS sky130_fd_pr__res_high_po w=0.35 l=877
XRC2 GB VSS VSS sky130_fd_pr__res_high_po w=0.35 l=750
* phase lead across RC1: the divider's pole at GB made VBC's impedance peak 2.6x
* near 1.8 MHz; 0.8 pF (above the circuit, top plate on GB) removes the peak
XCF  GB VBC sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends forcel_bias
