* Forcel ac bench: each mode, I alone then Q alone (see doc/design.md, Benches)
.param sig_pk=0
.include benches/harness.sp
.include benches/nodeset.sp
vdd vdd 0 {vdd}
es1 s1 0 vdd 0 1
es2 s2 0 vdd 0 1
* KLU: the extraction's matrix
.options klu
* each ac's own operating point kept: no separate op
.options keepopinfo
.save i(vdd) vcm xf.xbias.sr0 rlu xf.i1p xf.i1n xf.q1p xf.q1n xf.i2p xf.i2n xf.q2p xf.q2n outip outin outqp outqn
.control
set num_threads=1
* mode 1: S1 S2 = 11
ac dec 80 100k 20meg
rusage totiter > opiter.txt
write ac_m1_a.raw outip outin outqp outqn
setplot previous
write op_m1.raw i(vdd) vcm xf.xbias.sr0 rlu xf.i1p xf.i1n xf.q1p xf.q1n xf.i2p xf.i2n xf.q2p xf.q2n outip outin outqp outqn
setplot next
alter vip ac = 0
alter vin ac = 0
alter vqp ac = 0.5
alter vqn ac = 0.5
ac dec 80 100k 20meg
rusage totiter >> opiter.txt
write ac_m1_b.raw outip outin outqp outqn
* mode 2: S1 S2 = 10
alter es2 gain = 0
ac dec 80 100k 20meg
rusage totiter >> opiter.txt
write ac_m2_b.raw outip outin outqp outqn
setplot previous
write op_m2.raw i(vdd) vcm xf.xbias.sr0 rlu xf.i1p xf.i1n xf.q1p xf.q1n xf.i2p xf.i2n xf.q2p xf.q2n outip outin outqp outqn
setplot next
alter vip ac = 0.5
alter vin ac = 0.5
alter vqp ac = 0
alter vqn ac = 0
ac dec 80 100k 20meg
rusage totiter >> opiter.txt
write ac_m2_a.raw outip outin outqp outqn
* mode 3: S1 S2 = 00
alter es1 gain = 0
ac dec 80 100k 20meg
rusage totiter >> opiter.txt
write ac_m3_a.raw outip outin outqp outqn
setplot previous
write op_m3.raw i(vdd) vcm xf.xbias.sr0 rlu xf.i1p xf.i1n xf.q1p xf.q1n xf.i2p xf.i2n xf.q2p xf.q2n outip outin outqp outqn
setplot next
alter vip ac = 0
alter vin ac = 0
alter vqp ac = 0.5
alter vqn ac = 0.5
ac dec 80 100k 20meg
rusage totiter >> opiter.txt
write ac_m3_b.raw outip outin outqp outqn
rusage all
.endc
.end
