* Forcel start-up bench: mode 1 from a 1 us VDD ramp, every node at 0 V
.param sig_pk=0
.include benches/harness.sp
vdd vdd 0 pwl(0 0 1u {vdd})
es1 s1 0 vdd 0 1
es2 s2 0 vdd 0 1
.save i(vdd) vcm xf.xbias.sr0 rlu xf.i1p xf.i1n xf.q1p xf.q1n xf.i2p xf.i2n xf.q2p xf.q2n outip outin outqp outqn
* KLU: the extraction's matrix
.options klu
.control
set num_threads=1
* 50 ns steps: the inrush peak within 0.1%
tran 50n 90u 0 50n uic
write startup.raw
.endc
.end
