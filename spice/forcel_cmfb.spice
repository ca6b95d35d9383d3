.subckt forcel_cmfb INP INN VCM VCMFB VBN VDD VSS
XM1  DS INP SA VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2  VCMFB VCM SA VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM3  DS INN SB VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM4  VCMFB VCM SB VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM5  SA  VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12.8 l=8 ad=3.71 as=3.71 pd=26.18 ps=26.18
XM6  SB  VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12.8 l=8 ad=3.71 as=3.71 pd=26.18 ps=26.18
XM7  VCMFB VCMFB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM8  VCMFB VCMFB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM9  DS DS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM10 DS DS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends forcel_cmfb
