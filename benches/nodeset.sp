* Forcel operating-point start: design values, rounded to 50 mV
* bias: VCM, its lines and its core
.nodeset v(vcm)=1.05 v(xf.vbn)=0.75 v(xf.vbc)=1.45 v(xf.vbp)={vdd-0.7}
.nodeset v(xf.xbias.ga)=0.7 v(xf.xbias.gb)=0.7 v(xf.xbias.ng)=0.55
.nodeset v(xf.xbias.pg)={vdd-0.65} v(xf.xbias.pw)={vdd-0.5}
* the twelve filter nodes at VCM
.nodeset v(xf.i1p)=1.05 v(xf.i1n)=1.05 v(xf.q1p)=1.05 v(xf.q1n)=1.05
.nodeset v(xf.i2p)=1.05 v(xf.i2n)=1.05 v(xf.q2p)=1.05 v(xf.q2n)=1.05
.nodeset v(outip)=1.05 v(outin)=1.05 v(outqp)=1.05 v(outqn)=1.05
* CMFB lines and integrators: a load's VSG under VDD
.nodeset v(xf.cfi1)={vdd-0.7} v(xf.cfq1)={vdd-0.7} v(xf.cfi2)={vdd-0.7}
.nodeset v(xf.cfq2)={vdd-0.7} v(xf.cfi3)={vdd-0.7} v(xf.cfq3)={vdd-0.7}
.nodeset v(xf.xc1i.y)={vdd-0.7} v(xf.xc1q.y)={vdd-0.7} v(xf.xc2i.y)={vdd-0.7}
.nodeset v(xf.xc2q.y)={vdd-0.7} v(xf.xc3i.y)={vdd-0.7} v(xf.xc3q.y)={vdd-0.7}
* every node 1 TOhm to ground: open plates, the decode's stacks
.options rshunt=1e12
