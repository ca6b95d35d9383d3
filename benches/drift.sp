* Forcel drift bench: fo at the corner's state against 27 C and 1.8 V
.param sig_pk=0
.include benches/harness.sp
.include benches/nodeset.sp
vdd vdd 0 {vdd}
es1 s1 0 vdd 0 1
es2 s2 0 vdd 0 1
* lone resistor, proof of each temperature
irl 0 rlone 10u
xrl rlone 0 0 sky130_fd_pr__res_high_po w=1.41 l=100
* KLU: the extraction's matrix
.options klu
.save i(vdd) vcm xf.xbias.sr0 rlu xf.i1p xf.i1n xf.q1p xf.q1n xf.i2p xf.i2n xf.q2p xf.q2n outip outin outqp outqn vdd rlone
.control
set num_threads=1
* ---- state 1: the corner's temperature and supply
op
rusage totiter > opiter.txt
write drift_s_op.raw i(vdd) vdd vcm rlone xf.xbias.sr0 rlu xf.i1p xf.i1n xf.q1p xf.q1n xf.i2p xf.i2n xf.q2p xf.q2n outip outin outqp outqn
ac dec 80 100k 20meg
rusage totiter >> opiter.txt
write drift_s_m1_a.raw outip outin outqp outqn
alter vip ac = 0
alter vin ac = 0
alter vqp ac = 0.5
alter vqn ac = 0.5
ac dec 80 100k 20meg
rusage totiter >> opiter.txt
write drift_s_m1_b.raw outip outin outqp outqn
alter es2 gain = 0
ac dec 80 100k 20meg
rusage totiter >> opiter.txt
write drift_s_m2_b.raw outip outin outqp outqn
alter es1 gain = 0
ac dec 80 100k 20meg
rusage totiter >> opiter.txt
write drift_s_m3_b.raw outip outin outqp outqn
alter vip ac = 0.5
alter vin ac = 0.5
alter vqp ac = 0
alter vqn ac = 0
ac dec 80 100k 20meg
rusage totiter >> opiter.txt
write drift_s_m3_a.raw outip outin outqp outqn
alter es1 gain = 1
ac dec 80 100k 20meg
rusage totiter >> opiter.txt
write drift_s_m2_a.raw outip outin outqp outqn
* ---- state 2: 27 C and 1.8 V (no reset follows, so the temperature holds)
alter vdd dc = 1.8
option temp = 27
rusage totiter >> opiter.txt
op
rusage totiter >> opiter.txt
write drift_r_op.raw i(vdd) vdd vcm rlone xf.xbias.sr0 rlu xf.i1p xf.i1n xf.q1p xf.q1n xf.i2p xf.i2n xf.q2p xf.q2n outip outin outqp outqn
ac dec 80 100k 20meg
rusage totiter >> opiter.txt
write drift_r_m2_a.raw outip outin outqp outqn
alter es2 gain = 1
ac dec 80 100k 20meg
rusage totiter >> opiter.txt
write drift_r_m1_a.raw outip outin outqp outqn
alter vip ac = 0
alter vin ac = 0
alter vqp ac = 0.5
alter vqn ac = 0.5
ac dec 80 100k 20meg
rusage totiter >> opiter.txt
write drift_r_m1_b.raw outip outin outqp outqn
alter es2 gain = 0
ac dec 80 100k 20meg
rusage totiter >> opiter.txt
write drift_r_m2_b.raw outip outin outqp outqn
alter es1 gain = 0
ac dec 80 100k 20meg
rusage totiter >> opiter.txt
write drift_r_m3_b.raw outip outin outqp outqn
alter vip ac = 0.5
alter vin ac = 0.5
alter vqp ac = 0
alter vqn ac = 0
ac dec 80 100k 20meg
rusage totiter >> opiter.txt
write drift_r_m3_a.raw outip outin outqp outqn
.endc
.end
