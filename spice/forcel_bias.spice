* forcel_bias v1 (exploration)
.subckt forcel_bias VBN VBC VBP VCM VDD VSS
XMN1 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMN2 VBP G1 SR0 VSS sky130_fd_pr__nfet_01v8 w=256 l=2 ad=74.24 as=74.24 pd=512.58 ps=512.58
XRB0 SR0 SR1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XRB1 SR1 SR2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XRB2 SR2 SR3 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XRB3 SR3 SR4 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XRB4 SR4 SR5 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XRB5 SR5 SR6 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XRB6 SR6 SR7 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XRB7 SR7 SR8 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XRB8 SR8 SR9 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XRB9 SR9 SR10 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XRB10 SR10 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XMP3 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=17.5 l=6 ad=5.075 as=5.075 pd=35.58 ps=35.58
XMP4 G1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=17.5 l=6 ad=5.075 as=5.075 pd=35.58 ps=35.58
XMP5 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=17.5 l=6 ad=5.075 as=5.075 pd=35.58 ps=35.58
XMN5 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5.333 l=8 ad=1.547 as=1.547 pd=11.246 ps=11.246
XMP6 VBC VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=17.5 l=6 ad=5.075 as=5.075 pd=35.58 ps=35.58
XRC VBC VCM VSS sky130_fd_pr__res_high_po w=1.41 l=239.73154362416108
XMC VCM VBC DR VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI DR VCM T VSS sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRT T VSS VSS sky130_fd_pr__res_high_po w=1.41 l=383.57046979865777
XMS1 X VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS2 X VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3 VBP X VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends forcel_bias
