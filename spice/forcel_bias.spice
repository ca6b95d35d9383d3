* forcel_bias: constant-gm bias with its start-up (see doc/design.md, Cells)
.subckt forcel_bias VBN VBC VBP VCM VDD VSS
* ---- core: beta multiplier, K = 4
* L=4, weak inversion: small drain-voltage effect on I_U
* W=43 centres I_U at 4.167 uA at tt
XMN1 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=43 l=4 ad=12.47 as=12.47 pd=86.58 ps=86.58
XMN2 PG NG SR0 VSS sky130_fd_pr__nfet_01v8 w=172 l=4 ad=49.88 as=49.88 pd=344.58 ps=344.58
* the string: 11 degeneration segments, SR0 carries I_U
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
* PMOS mirror unit, one per I_U: long L; twice the load's W for Vdsat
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
* ---- VBP: four tail slices pull four load slices
* gated by VBN: loads never ahead of the tails
XMNP VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=21.333 l=8 ad=6.19 as=6.19 pd=43.25 ps=43.25
XMPB VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=70 l=6 ad=20.3 as=20.3 pd=140.58 ps=140.58
* ---- VCM shunt regulator
XMPA VCM PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=35 l=6 ad=10.15 as=10.15 pd=70.58 ps=70.58
* XA at about 3 uA: VGS flat with temperature at a PTAT current
XXA  VCM GA VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* RA1/RA2 = 0.56, about 1 uA
XRA1 VCM GA VSS sky130_fd_pr__res_high_po w=0.35 l=420
XRA2 GA VSS VSS sky130_fd_pr__res_high_po w=0.35 l=750
* phase lead across RA1, as XCF: GA's pole cancelled
XCFA GA VCM sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* ---- VBC feeder, mirrored from a tail slice
XMNE PW VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5.333 l=8 ad=1.547 as=1.547 pd=11.246 ps=11.246
* LVT, weak inversion: Vdsat about 0.09 V, 0.16 V under VDD
XMPE PW PW VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMPC VBC PW VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
* ---- VBC regulator
* XB, the same device as XA: VBC - VCM follows VGS
XXB  VBC GB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRC1 VBC GB VSS sky130_fd_pr__res_high_po w=0.35 l=877
XRC2 GB VSS VSS sky130_fd_pr__res_high_po w=0.35 l=750
* phase lead across RC1: no impedance peak near 1.8 MHz
XCF  GB VBC sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends forcel_bias
