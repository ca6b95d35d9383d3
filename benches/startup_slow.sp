* Forcel slow start-up bench: mode 1 from a 1 ms VDD ramp, every node at 0 V
.param sig_pk=0
.include benches/harness.sp
vdd vdd 0 pwl(0 0 1m {vdd})
es1 s1 0 vdd 0 1
es2 s2 0 vdd 0 1
.save i(vdd) vcm xf.xbias.sr0 rlu xf.i1p xf.i1n xf.q1p xf.q1n xf.i2p xf.i2n xf.q2p xf.q2n outip outin outqp outqn
* KLU: the extraction's matrix
.options klu
.control
set num_threads=1
* 90 us past the ramp, 1 us steps
tran 1u 1.09m 0 1u uic
write startup_slow.raw
.endc
.end
