v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -120 -160 120 -160 120 140 -120 140 -120 -160 {}
L 4 -160 -140 -120 -140 {}
L 4 -160 -120 -120 -120 {}
L 4 -160 -100 -120 -100 {}
L 4 -160 -80 -120 -80 {}
L 4 120 -140 160 -140 {}
L 4 120 -120 160 -120 {}
L 4 120 -100 160 -100 {}
L 4 120 -80 160 -80 {}
L 4 -160 -40 -120 -40 {}
L 4 -160 -20 -120 -20 {}
L 4 -160 20 -120 20 {}
L 4 -160 40 -120 40 {}
L 4 -160 60 -120 60 {}
L 4 -160 80 -120 80 {}
L 4 -160 100 -120 100 {}
L 4 -160 120 -120 120 {}
L 4 120 -40 160 -40 {}
L 4 0 -180 0 -160 {}
L 4 0 140 0 160 {}
B 5 -162.5 -142.5 -157.5 -137.5 {name=INIP dir=in}
B 5 -162.5 -122.5 -157.5 -117.5 {name=ININ dir=in}
B 5 -162.5 -102.5 -157.5 -97.5 {name=INQP dir=in}
B 5 -162.5 -82.5 -157.5 -77.5 {name=INQN dir=in}
B 5 157.5 -142.5 162.5 -137.5 {name=OUTIP dir=out}
B 5 157.5 -122.5 162.5 -117.5 {name=OUTIN dir=out}
B 5 157.5 -102.5 162.5 -97.5 {name=OUTQP dir=out}
B 5 157.5 -82.5 162.5 -77.5 {name=OUTQN dir=out}
B 5 -162.5 -42.5 -157.5 -37.5 {name=S1 dir=in}
B 5 -162.5 -22.5 -157.5 -17.5 {name=S2 dir=in}
B 5 -162.5 17.5 -157.5 22.5 {name=TRIM5 dir=in}
B 5 -162.5 37.5 -157.5 42.5 {name=TRIM4 dir=in}
B 5 -162.5 57.5 -157.5 62.5 {name=TRIM3 dir=in}
B 5 -162.5 77.5 -157.5 82.5 {name=TRIM2 dir=in}
B 5 -162.5 97.5 -157.5 102.5 {name=TRIM1 dir=in}
B 5 -162.5 117.5 -157.5 122.5 {name=TRIM0 dir=in}
B 5 157.5 -42.5 162.5 -37.5 {name=VCM dir=out}
B 5 -2.5 -182.5 2.5 -177.5 {name=VDD dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
T {INIP} -115 -146 0 0 0.2 0.2 {}
T {ININ} -115 -126 0 0 0.2 0.2 {}
T {INQP} -115 -106 0 0 0.2 0.2 {}
T {INQN} -115 -86 0 0 0.2 0.2 {}
T {OUTIP} 115 -146 0 1 0.2 0.2 {}
T {OUTIN} 115 -126 0 1 0.2 0.2 {}
T {OUTQP} 115 -106 0 1 0.2 0.2 {}
T {OUTQN} 115 -86 0 1 0.2 0.2 {}
T {S1} -115 -46 0 0 0.2 0.2 {}
T {S2} -115 -26 0 0 0.2 0.2 {}
T {TRIM5} -115 14 0 0 0.2 0.2 {}
T {TRIM4} -115 34 0 0 0.2 0.2 {}
T {TRIM3} -115 54 0 0 0.2 0.2 {}
T {TRIM2} -115 74 0 0 0.2 0.2 {}
T {TRIM1} -115 94 0 0 0.2 0.2 {}
T {TRIM0} -115 114 0 0 0.2 0.2 {}
T {VCM} 115 -46 0 1 0.2 0.2 {}
T {VDD} 5 -158 0 0 0.2 0.2 {}
T {VSS} 5 124 0 0 0.2 0.2 {}
T {@symname} -40 100 0 0 0.3 0.3 {}
T {@name} 125 -175 0 0 0.2 0.2 {}
