* Forcel start-up bench (the project's own short bench, DR6): the whole filter in
* mode 1 from a 1 us VDD ramp, every node starting at 0 V; forcel.post startup checks
* the operating point at the end and prints the settled supply current.
.param sig_pk=0
.include benches/harness.sp
vdd vdd 0 pwl(0 0 1u {vdd})
es1 s1 0 vdd 0 1
es2 s2 0 vdd 0 1
.save i(vdd) vcm xf.xbias.sr0 rlu xf.i1p xf.i1n xf.q1p xf.q1n xf.i2p xf.i2n xf.q2p xf.q2n outip outin outqp outqn
.control
set num_threads=1
tran 100n 90u 0 200n uic
write startup.raw
.endc
.end
