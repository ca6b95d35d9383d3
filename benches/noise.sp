* Forcel noise bench: .noise in mode 1, H+ and H- on the same grid
.param sig_pk=0
.include benches/harness.sp
.include benches/nodeset.sp
vdd vdd 0 {vdd}
es1 s1 0 vdd 0 1
es2 s2 0 vdd 0 1
.control
set num_threads=1
op
rusage totiter > opiter.txt
write op.raw i(vdd) vcm xf.xbias.sr0 rlu xf.i1p xf.i1n xf.q1p xf.q1n xf.i2p xf.i2n xf.q2p xf.q2n outip outin outqp outqn
noise v(outip,outin) vip dec 80 100k 10meg
rusage totiter >> opiter.txt
setplot previous
write noise.raw onoise_spectrum
ac dec 80 100k 10meg
rusage totiter >> opiter.txt
write noise_h_a.raw outip outin outqp outqn
alter vip ac = 0
alter vin ac = 0
alter vqp ac = 0.5
alter vqn ac = 0.5
ac dec 80 100k 10meg
rusage totiter >> opiter.txt
write noise_h_b.raw outip outin outqp outqn
.endc
.end
