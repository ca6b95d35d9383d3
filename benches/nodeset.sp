* Forcel operating-point start: design values, rounded to 50 mV
* bias: VCM, its lines and its core
.nodeset v(vcm)=1.1 v(xf.vbn)=0.75 v(xf.vbc)=1.5 v(xf.vbp)={vdd-0.75}
.nodeset v(xf.xbias.ga)=0.7 v(xf.xbias.gb)=0.7 v(xf.xbias.ng)=0.6
.nodeset v(xf.xbias.pg)={vdd-0.7} v(xf.xbias.pw)={vdd-0.55}
* the twelve filter nodes at VCM
.nodeset v(xf.i1p)=1.1 v(xf.i1n)=1.1 v(xf.q1p)=1.1 v(xf.q1n)=1.1
.nodeset v(xf.i2p)=1.1 v(xf.i2n)=1.1 v(xf.q2p)=1.1 v(xf.q2n)=1.1
.nodeset v(outip)=1.1 v(outin)=1.1 v(outqp)=1.1 v(outqn)=1.1
* CMFB lines and integrators: a load's VSG under VDD
.nodeset v(xf.cfi1)={vdd-0.75} v(xf.cfq1)={vdd-0.75} v(xf.cfi2)={vdd-0.75}
.nodeset v(xf.cfq2)={vdd-0.75} v(xf.cfi3)={vdd-0.75} v(xf.cfq3)={vdd-0.75}
.nodeset v(xf.xc1i.y)={vdd-0.75} v(xf.xc1q.y)={vdd-0.75} v(xf.xc2i.y)={vdd-0.75}
.nodeset v(xf.xc2q.y)={vdd-0.75} v(xf.xc3i.y)={vdd-0.75} v(xf.xc3q.y)={vdd-0.75}
* decode outputs in mode 1 at the deck's trim code
.nodeset v(xf.en_b)={vdd} v(xf.en_bb)=0 v(xf.en_c)={vdd} v(xf.en_cb)=0
.nodeset v(xf.ta0)={vdd*bit0} v(xf.tb0)={vdd*bit0} v(xf.tc0)={vdd*bit0} v(xf.tab0)={vdd*(1-bit0)} v(xf.tbb0)={vdd*(1-bit0)} v(xf.tcb0)={vdd*(1-bit0)}
.nodeset v(xf.ta1)={vdd*bit1} v(xf.tb1)={vdd*bit1} v(xf.tc1)={vdd*bit1} v(xf.tab1)={vdd*(1-bit1)} v(xf.tbb1)={vdd*(1-bit1)} v(xf.tcb1)={vdd*(1-bit1)}
.nodeset v(xf.ta2)={vdd*bit2} v(xf.tb2)={vdd*bit2} v(xf.tc2)={vdd*bit2} v(xf.tab2)={vdd*(1-bit2)} v(xf.tbb2)={vdd*(1-bit2)} v(xf.tcb2)={vdd*(1-bit2)}
.nodeset v(xf.ta3)={vdd*bit3} v(xf.tb3)={vdd*bit3} v(xf.tc3)={vdd*bit3} v(xf.tab3)={vdd*(1-bit3)} v(xf.tbb3)={vdd*(1-bit3)} v(xf.tcb3)={vdd*(1-bit3)}
.nodeset v(xf.ta4)={vdd*bit4} v(xf.tb4)={vdd*bit4} v(xf.tc4)={vdd*bit4} v(xf.tab4)={vdd*(1-bit4)} v(xf.tbb4)={vdd*(1-bit4)} v(xf.tcb4)={vdd*(1-bit4)}
.nodeset v(xf.ta5)={vdd*bit5} v(xf.tb5)={vdd*bit5} v(xf.tc5)={vdd*bit5} v(xf.tab5)={vdd*(1-bit5)} v(xf.tbb5)={vdd*(1-bit5)} v(xf.tcb5)={vdd*(1-bit5)}
* bank bottom plates at VSS, the drawn pole's net names
.nodeset v(xf.xp1.xbi_xsn_bb)=0 v(xf.xp1.xbi_xsn_bc)=0 v(xf.xp1.xbi_xsn_ba0)=0 v(xf.xp1.xbi_xsn_ba1)=0 v(xf.xp1.xbi_xsn_ba2)=0 v(xf.xp1.xbi_xsn_ba3)=0 v(xf.xp1.xbi_xsn_ba4)=0 v(xf.xp1.xbi_xsn_ba5)=0 v(xf.xp1.xbi_xsn_bb0)=0 v(xf.xp1.xbi_xsn_bb1)=0
.nodeset v(xf.xp1.xbi_xsn_bb2)=0 v(xf.xp1.xbi_xsn_bb3)=0 v(xf.xp1.xbi_xsn_bb4)=0 v(xf.xp1.xbi_xsn_bb5)=0 v(xf.xp1.xbi_xsn_bc0)=0 v(xf.xp1.xbi_xsn_bc1)=0 v(xf.xp1.xbi_xsn_bc2)=0 v(xf.xp1.xbi_xsn_bc3)=0 v(xf.xp1.xbi_xsn_bc4)=0 v(xf.xp1.xbi_xsn_bc5)=0
.nodeset v(xf.xp1.xbi_xsp_bb)=0 v(xf.xp1.xbi_xsp_bc)=0 v(xf.xp1.xbi_xsp_ba0)=0 v(xf.xp1.xbi_xsp_ba1)=0 v(xf.xp1.xbi_xsp_ba2)=0 v(xf.xp1.xbi_xsp_ba3)=0 v(xf.xp1.xbi_xsp_ba4)=0 v(xf.xp1.xbi_xsp_ba5)=0 v(xf.xp1.xbi_xsp_bb0)=0 v(xf.xp1.xbi_xsp_bb1)=0
.nodeset v(xf.xp1.xbi_xsp_bb2)=0 v(xf.xp1.xbi_xsp_bb3)=0 v(xf.xp1.xbi_xsp_bb4)=0 v(xf.xp1.xbi_xsp_bb5)=0 v(xf.xp1.xbi_xsp_bc0)=0 v(xf.xp1.xbi_xsp_bc1)=0 v(xf.xp1.xbi_xsp_bc2)=0 v(xf.xp1.xbi_xsp_bc3)=0 v(xf.xp1.xbi_xsp_bc4)=0 v(xf.xp1.xbi_xsp_bc5)=0
.nodeset v(xf.xp1.xbq_xsn_bb)=0 v(xf.xp1.xbq_xsn_bc)=0 v(xf.xp1.xbq_xsn_ba0)=0 v(xf.xp1.xbq_xsn_ba1)=0 v(xf.xp1.xbq_xsn_ba2)=0 v(xf.xp1.xbq_xsn_ba3)=0 v(xf.xp1.xbq_xsn_ba4)=0 v(xf.xp1.xbq_xsn_ba5)=0 v(xf.xp1.xbq_xsn_bb0)=0 v(xf.xp1.xbq_xsn_bb1)=0
.nodeset v(xf.xp1.xbq_xsn_bb2)=0 v(xf.xp1.xbq_xsn_bb3)=0 v(xf.xp1.xbq_xsn_bb4)=0 v(xf.xp1.xbq_xsn_bb5)=0 v(xf.xp1.xbq_xsn_bc0)=0 v(xf.xp1.xbq_xsn_bc1)=0 v(xf.xp1.xbq_xsn_bc2)=0 v(xf.xp1.xbq_xsn_bc3)=0 v(xf.xp1.xbq_xsn_bc4)=0 v(xf.xp1.xbq_xsn_bc5)=0
.nodeset v(xf.xp1.xbq_xsp_bb)=0 v(xf.xp1.xbq_xsp_bc)=0 v(xf.xp1.xbq_xsp_ba0)=0 v(xf.xp1.xbq_xsp_ba1)=0 v(xf.xp1.xbq_xsp_ba2)=0 v(xf.xp1.xbq_xsp_ba3)=0 v(xf.xp1.xbq_xsp_ba4)=0 v(xf.xp1.xbq_xsp_ba5)=0 v(xf.xp1.xbq_xsp_bb0)=0 v(xf.xp1.xbq_xsp_bb1)=0
.nodeset v(xf.xp1.xbq_xsp_bb2)=0 v(xf.xp1.xbq_xsp_bb3)=0 v(xf.xp1.xbq_xsp_bb4)=0 v(xf.xp1.xbq_xsp_bb5)=0 v(xf.xp1.xbq_xsp_bc0)=0 v(xf.xp1.xbq_xsp_bc1)=0 v(xf.xp1.xbq_xsp_bc2)=0 v(xf.xp1.xbq_xsp_bc3)=0 v(xf.xp1.xbq_xsp_bc4)=0 v(xf.xp1.xbq_xsp_bc5)=0
.nodeset v(xf.xp2a.xbi_xsn_bb)=0 v(xf.xp2a.xbi_xsn_bc)=0 v(xf.xp2a.xbi_xsn_ba0)=0 v(xf.xp2a.xbi_xsn_ba1)=0 v(xf.xp2a.xbi_xsn_ba2)=0 v(xf.xp2a.xbi_xsn_ba3)=0 v(xf.xp2a.xbi_xsn_ba4)=0 v(xf.xp2a.xbi_xsn_ba5)=0 v(xf.xp2a.xbi_xsn_bb0)=0 v(xf.xp2a.xbi_xsn_bb1)=0
.nodeset v(xf.xp2a.xbi_xsn_bb2)=0 v(xf.xp2a.xbi_xsn_bb3)=0 v(xf.xp2a.xbi_xsn_bb4)=0 v(xf.xp2a.xbi_xsn_bb5)=0 v(xf.xp2a.xbi_xsn_bc0)=0 v(xf.xp2a.xbi_xsn_bc1)=0 v(xf.xp2a.xbi_xsn_bc2)=0 v(xf.xp2a.xbi_xsn_bc3)=0 v(xf.xp2a.xbi_xsn_bc4)=0 v(xf.xp2a.xbi_xsn_bc5)=0
.nodeset v(xf.xp2a.xbi_xsp_bb)=0 v(xf.xp2a.xbi_xsp_bc)=0 v(xf.xp2a.xbi_xsp_ba0)=0 v(xf.xp2a.xbi_xsp_ba1)=0 v(xf.xp2a.xbi_xsp_ba2)=0 v(xf.xp2a.xbi_xsp_ba3)=0 v(xf.xp2a.xbi_xsp_ba4)=0 v(xf.xp2a.xbi_xsp_ba5)=0 v(xf.xp2a.xbi_xsp_bb0)=0 v(xf.xp2a.xbi_xsp_bb1)=0
.nodeset v(xf.xp2a.xbi_xsp_bb2)=0 v(xf.xp2a.xbi_xsp_bb3)=0 v(xf.xp2a.xbi_xsp_bb4)=0 v(xf.xp2a.xbi_xsp_bb5)=0 v(xf.xp2a.xbi_xsp_bc0)=0 v(xf.xp2a.xbi_xsp_bc1)=0 v(xf.xp2a.xbi_xsp_bc2)=0 v(xf.xp2a.xbi_xsp_bc3)=0 v(xf.xp2a.xbi_xsp_bc4)=0 v(xf.xp2a.xbi_xsp_bc5)=0
.nodeset v(xf.xp2a.xbq_xsn_bb)=0 v(xf.xp2a.xbq_xsn_bc)=0 v(xf.xp2a.xbq_xsn_ba0)=0 v(xf.xp2a.xbq_xsn_ba1)=0 v(xf.xp2a.xbq_xsn_ba2)=0 v(xf.xp2a.xbq_xsn_ba3)=0 v(xf.xp2a.xbq_xsn_ba4)=0 v(xf.xp2a.xbq_xsn_ba5)=0 v(xf.xp2a.xbq_xsn_bb0)=0 v(xf.xp2a.xbq_xsn_bb1)=0
.nodeset v(xf.xp2a.xbq_xsn_bb2)=0 v(xf.xp2a.xbq_xsn_bb3)=0 v(xf.xp2a.xbq_xsn_bb4)=0 v(xf.xp2a.xbq_xsn_bb5)=0 v(xf.xp2a.xbq_xsn_bc0)=0 v(xf.xp2a.xbq_xsn_bc1)=0 v(xf.xp2a.xbq_xsn_bc2)=0 v(xf.xp2a.xbq_xsn_bc3)=0 v(xf.xp2a.xbq_xsn_bc4)=0 v(xf.xp2a.xbq_xsn_bc5)=0
.nodeset v(xf.xp2a.xbq_xsp_bb)=0 v(xf.xp2a.xbq_xsp_bc)=0 v(xf.xp2a.xbq_xsp_ba0)=0 v(xf.xp2a.xbq_xsp_ba1)=0 v(xf.xp2a.xbq_xsp_ba2)=0 v(xf.xp2a.xbq_xsp_ba3)=0 v(xf.xp2a.xbq_xsp_ba4)=0 v(xf.xp2a.xbq_xsp_ba5)=0 v(xf.xp2a.xbq_xsp_bb0)=0 v(xf.xp2a.xbq_xsp_bb1)=0
.nodeset v(xf.xp2a.xbq_xsp_bb2)=0 v(xf.xp2a.xbq_xsp_bb3)=0 v(xf.xp2a.xbq_xsp_bb4)=0 v(xf.xp2a.xbq_xsp_bb5)=0 v(xf.xp2a.xbq_xsp_bc0)=0 v(xf.xp2a.xbq_xsp_bc1)=0 v(xf.xp2a.xbq_xsp_bc2)=0 v(xf.xp2a.xbq_xsp_bc3)=0 v(xf.xp2a.xbq_xsp_bc4)=0 v(xf.xp2a.xbq_xsp_bc5)=0
.nodeset v(xf.xp2b.xbi_xsn_bb)=0 v(xf.xp2b.xbi_xsn_bc)=0 v(xf.xp2b.xbi_xsn_ba0)=0 v(xf.xp2b.xbi_xsn_ba1)=0 v(xf.xp2b.xbi_xsn_ba2)=0 v(xf.xp2b.xbi_xsn_ba3)=0 v(xf.xp2b.xbi_xsn_ba4)=0 v(xf.xp2b.xbi_xsn_ba5)=0 v(xf.xp2b.xbi_xsn_bb0)=0 v(xf.xp2b.xbi_xsn_bb1)=0
.nodeset v(xf.xp2b.xbi_xsn_bb2)=0 v(xf.xp2b.xbi_xsn_bb3)=0 v(xf.xp2b.xbi_xsn_bb4)=0 v(xf.xp2b.xbi_xsn_bb5)=0 v(xf.xp2b.xbi_xsn_bc0)=0 v(xf.xp2b.xbi_xsn_bc1)=0 v(xf.xp2b.xbi_xsn_bc2)=0 v(xf.xp2b.xbi_xsn_bc3)=0 v(xf.xp2b.xbi_xsn_bc4)=0 v(xf.xp2b.xbi_xsn_bc5)=0
.nodeset v(xf.xp2b.xbi_xsp_bb)=0 v(xf.xp2b.xbi_xsp_bc)=0 v(xf.xp2b.xbi_xsp_ba0)=0 v(xf.xp2b.xbi_xsp_ba1)=0 v(xf.xp2b.xbi_xsp_ba2)=0 v(xf.xp2b.xbi_xsp_ba3)=0 v(xf.xp2b.xbi_xsp_ba4)=0 v(xf.xp2b.xbi_xsp_ba5)=0 v(xf.xp2b.xbi_xsp_bb0)=0 v(xf.xp2b.xbi_xsp_bb1)=0
.nodeset v(xf.xp2b.xbi_xsp_bb2)=0 v(xf.xp2b.xbi_xsp_bb3)=0 v(xf.xp2b.xbi_xsp_bb4)=0 v(xf.xp2b.xbi_xsp_bb5)=0 v(xf.xp2b.xbi_xsp_bc0)=0 v(xf.xp2b.xbi_xsp_bc1)=0 v(xf.xp2b.xbi_xsp_bc2)=0 v(xf.xp2b.xbi_xsp_bc3)=0 v(xf.xp2b.xbi_xsp_bc4)=0 v(xf.xp2b.xbi_xsp_bc5)=0
.nodeset v(xf.xp2b.xbq_xsn_bb)=0 v(xf.xp2b.xbq_xsn_bc)=0 v(xf.xp2b.xbq_xsn_ba0)=0 v(xf.xp2b.xbq_xsn_ba1)=0 v(xf.xp2b.xbq_xsn_ba2)=0 v(xf.xp2b.xbq_xsn_ba3)=0 v(xf.xp2b.xbq_xsn_ba4)=0 v(xf.xp2b.xbq_xsn_ba5)=0 v(xf.xp2b.xbq_xsn_bb0)=0 v(xf.xp2b.xbq_xsn_bb1)=0
.nodeset v(xf.xp2b.xbq_xsn_bb2)=0 v(xf.xp2b.xbq_xsn_bb3)=0 v(xf.xp2b.xbq_xsn_bb4)=0 v(xf.xp2b.xbq_xsn_bb5)=0 v(xf.xp2b.xbq_xsn_bc0)=0 v(xf.xp2b.xbq_xsn_bc1)=0 v(xf.xp2b.xbq_xsn_bc2)=0 v(xf.xp2b.xbq_xsn_bc3)=0 v(xf.xp2b.xbq_xsn_bc4)=0 v(xf.xp2b.xbq_xsn_bc5)=0
.nodeset v(xf.xp2b.xbq_xsp_bb)=0 v(xf.xp2b.xbq_xsp_bc)=0 v(xf.xp2b.xbq_xsp_ba0)=0 v(xf.xp2b.xbq_xsp_ba1)=0 v(xf.xp2b.xbq_xsp_ba2)=0 v(xf.xp2b.xbq_xsp_ba3)=0 v(xf.xp2b.xbq_xsp_ba4)=0 v(xf.xp2b.xbq_xsp_ba5)=0 v(xf.xp2b.xbq_xsp_bb0)=0 v(xf.xp2b.xbq_xsp_bb1)=0
.nodeset v(xf.xp2b.xbq_xsp_bb2)=0 v(xf.xp2b.xbq_xsp_bb3)=0 v(xf.xp2b.xbq_xsp_bb4)=0 v(xf.xp2b.xbq_xsp_bb5)=0 v(xf.xp2b.xbq_xsp_bc0)=0 v(xf.xp2b.xbq_xsp_bc1)=0 v(xf.xp2b.xbq_xsp_bc2)=0 v(xf.xp2b.xbq_xsp_bc3)=0 v(xf.xp2b.xbq_xsp_bc4)=0 v(xf.xp2b.xbq_xsp_bc5)=0
.nodeset v(xf.xp3.xbi_xsn_bb)=0 v(xf.xp3.xbi_xsn_bc)=0 v(xf.xp3.xbi_xsn_ba0)=0 v(xf.xp3.xbi_xsn_ba1)=0 v(xf.xp3.xbi_xsn_ba2)=0 v(xf.xp3.xbi_xsn_ba3)=0 v(xf.xp3.xbi_xsn_ba4)=0 v(xf.xp3.xbi_xsn_ba5)=0 v(xf.xp3.xbi_xsn_bb0)=0 v(xf.xp3.xbi_xsn_bb1)=0
.nodeset v(xf.xp3.xbi_xsn_bb2)=0 v(xf.xp3.xbi_xsn_bb3)=0 v(xf.xp3.xbi_xsn_bb4)=0 v(xf.xp3.xbi_xsn_bb5)=0 v(xf.xp3.xbi_xsn_bc0)=0 v(xf.xp3.xbi_xsn_bc1)=0 v(xf.xp3.xbi_xsn_bc2)=0 v(xf.xp3.xbi_xsn_bc3)=0 v(xf.xp3.xbi_xsn_bc4)=0 v(xf.xp3.xbi_xsn_bc5)=0
.nodeset v(xf.xp3.xbi_xsp_bb)=0 v(xf.xp3.xbi_xsp_bc)=0 v(xf.xp3.xbi_xsp_ba0)=0 v(xf.xp3.xbi_xsp_ba1)=0 v(xf.xp3.xbi_xsp_ba2)=0 v(xf.xp3.xbi_xsp_ba3)=0 v(xf.xp3.xbi_xsp_ba4)=0 v(xf.xp3.xbi_xsp_ba5)=0 v(xf.xp3.xbi_xsp_bb0)=0 v(xf.xp3.xbi_xsp_bb1)=0
.nodeset v(xf.xp3.xbi_xsp_bb2)=0 v(xf.xp3.xbi_xsp_bb3)=0 v(xf.xp3.xbi_xsp_bb4)=0 v(xf.xp3.xbi_xsp_bb5)=0 v(xf.xp3.xbi_xsp_bc0)=0 v(xf.xp3.xbi_xsp_bc1)=0 v(xf.xp3.xbi_xsp_bc2)=0 v(xf.xp3.xbi_xsp_bc3)=0 v(xf.xp3.xbi_xsp_bc4)=0 v(xf.xp3.xbi_xsp_bc5)=0
.nodeset v(xf.xp3.xbq_xsn_bb)=0 v(xf.xp3.xbq_xsn_bc)=0 v(xf.xp3.xbq_xsn_ba0)=0 v(xf.xp3.xbq_xsn_ba1)=0 v(xf.xp3.xbq_xsn_ba2)=0 v(xf.xp3.xbq_xsn_ba3)=0 v(xf.xp3.xbq_xsn_ba4)=0 v(xf.xp3.xbq_xsn_ba5)=0 v(xf.xp3.xbq_xsn_bb0)=0 v(xf.xp3.xbq_xsn_bb1)=0
.nodeset v(xf.xp3.xbq_xsn_bb2)=0 v(xf.xp3.xbq_xsn_bb3)=0 v(xf.xp3.xbq_xsn_bb4)=0 v(xf.xp3.xbq_xsn_bb5)=0 v(xf.xp3.xbq_xsn_bc0)=0 v(xf.xp3.xbq_xsn_bc1)=0 v(xf.xp3.xbq_xsn_bc2)=0 v(xf.xp3.xbq_xsn_bc3)=0 v(xf.xp3.xbq_xsn_bc4)=0 v(xf.xp3.xbq_xsn_bc5)=0
.nodeset v(xf.xp3.xbq_xsp_bb)=0 v(xf.xp3.xbq_xsp_bc)=0 v(xf.xp3.xbq_xsp_ba0)=0 v(xf.xp3.xbq_xsp_ba1)=0 v(xf.xp3.xbq_xsp_ba2)=0 v(xf.xp3.xbq_xsp_ba3)=0 v(xf.xp3.xbq_xsp_ba4)=0 v(xf.xp3.xbq_xsp_ba5)=0 v(xf.xp3.xbq_xsp_bb0)=0 v(xf.xp3.xbq_xsp_bb1)=0
.nodeset v(xf.xp3.xbq_xsp_bb2)=0 v(xf.xp3.xbq_xsp_bb3)=0 v(xf.xp3.xbq_xsp_bb4)=0 v(xf.xp3.xbq_xsp_bb5)=0 v(xf.xp3.xbq_xsp_bc0)=0 v(xf.xp3.xbq_xsp_bc1)=0 v(xf.xp3.xbq_xsp_bc2)=0 v(xf.xp3.xbq_xsp_bc3)=0 v(xf.xp3.xbq_xsp_bc4)=0 v(xf.xp3.xbq_xsp_bc5)=0
