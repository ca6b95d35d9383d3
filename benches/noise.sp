* Forcel noise bench: .noise in mode 1 on the I output, input-referred as equal,
* independent sources on I and Q (DR3): forcel.post noise integrates
* 2*S_out,I/(|H+|^2 + |H-|^2) from 0.25 to 3.25 MHz, H+ and H- from the AC runs of
* this same run on the same grid. The 1 kOhm source resistors are noiseless.
.param sig_pk=0
.include benches/harness.sp
vdd vdd 0 {vdd}
es1 s1 0 vdd 0 1
es2 s2 0 vdd 0 1
.control
set num_threads=1
op
write op.raw i(vdd) vcm xf.xbias.sr0 rlu xf.i1p xf.i1n xf.q1p xf.q1n xf.i2p xf.i2n xf.q2p xf.q2n outip outin outqp outqn
noise v(outip,outin) vip dec 80 100k 10meg
setplot previous
write noise.raw onoise_spectrum
ac dec 80 100k 10meg
write noise_h_a.raw outip outin outqp outqn
alter vip ac = 0
alter vin ac = 0
alter vqp ac = 0.5
alter vqn ac = 0.5
ac dec 80 100k 10meg
write noise_h_b.raw outip outin outqp outqn
.endc
.end
