* Forcel one-mode ac bench (make sim): mode MODE, I alone then Q alone
.param sig_pk=0
.param mode=1
.include benches/harness.sp
.include benches/nodeset.sp
vdd vdd 0 {vdd}
* S1 S2 = 11, 10, 00 in modes 1, 2, 3
es1 s1 0 vdd 0 {min(1, 3 - mode)}
es2 s2 0 vdd 0 {max(0, 2 - mode)}
* KLU: the extraction's matrix
.options klu
* each ac's own operating point kept
.options keepopinfo
.save i(vdd) vcm s1 s2 xf.xbias.sr0 rlu xf.i1p xf.i1n xf.q1p xf.q1n xf.i2p xf.i2n xf.q2p xf.q2n outip outin outqp outqn
.control
set num_threads=1
ac dec 80 100k 20meg
rusage totiter > opiter.txt
write ac_a.raw outip outin outqp outqn
setplot previous
write op.raw i(vdd) vcm s1 s2 xf.xbias.sr0 rlu xf.i1p xf.i1n xf.q1p xf.q1n xf.i2p xf.i2n xf.q2p xf.q2n outip outin outqp outqn
setplot next
alter vip ac = 0
alter vin ac = 0
alter vqp ac = 0.5
alter vqn ac = 0.5
ac dec 80 100k 20meg
rusage totiter >> opiter.txt
write ac_b.raw outip outin outqp outqn
.endc
.end
