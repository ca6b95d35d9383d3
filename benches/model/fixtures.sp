* Model bench, the filter in mode 1 with a known I/Q error
.param sig_pk=0
* fixtures, zero for the plain filter
.param fx_c1p=0 fx_c1n=0 fx_g1=0
.include benches/harness.sp
.include benches/nodeset.sp
vdd vdd 0 {vdd}
es1 s1 0 vdd 0 1
es2 s2 0 vdd 0 1
* capacitors on I node 1
cfx1p xf.i1p 0 {fx_c1p+1e-18}
cfx1n xf.i1n 0 {fx_c1n+1e-18}
* Q node 1 into I node 1
gfx1p 0 xf.i1p xf.q1p xf.q1n {fx_g1}
gfx1n xf.i1n 0 xf.q1p xf.q1n {fx_g1}
* KLU: the extraction's matrix
.options klu
.save i(vdd) vcm xf.xbias.sr0 rlu xf.i1p xf.i1n xf.q1p xf.q1n xf.i2p xf.i2n xf.q2p xf.q2n outip outin outqp outqn
.control
set num_threads=1
op
rusage totiter > opiter.txt
write op.raw i(vdd) vcm xf.xbias.sr0 rlu xf.i1p xf.i1n xf.q1p xf.q1n xf.i2p xf.i2n xf.q2p xf.q2n outip outin outqp outqn
ac dec 80 100k 10meg
rusage totiter >> opiter.txt
write fx_a.raw outip outin outqp outqn
alter vip ac = 0
alter vin ac = 0
alter vqp ac = 0.5
alter vqn ac = 0.5
ac dec 80 100k 10meg
rusage totiter >> opiter.txt
write fx_b.raw outip outin outqp outqn
.endc
.end
