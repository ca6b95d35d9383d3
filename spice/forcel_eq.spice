* forcel_eq: node 2's matching capacitance, MOS gate to VSS (see doc/design.md, The top)
.subckt forcel_eq NODE VSS
* gate in inversion at VCM: tracks the MOS corner, no DC path, no noise
* 530 fF at tt for node 2's two poles; L=8.66 keeps its series loss small
XM1 VSS NODE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8.66 nf=1 m=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends forcel_eq
