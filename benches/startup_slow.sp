* Forcel slow start-up bench (review FC5): the whole filter in mode 1 from a 1 ms
* VDD ramp, every node starting at 0 V, run 90 us past the end of the ramp, as the
* 1 us bench is. forcel.post startup_slow prints the same figures as the 1 us
* bench: the settled supply current (its mean over the last 20 us) over I_U, the
* worst node common mode, the peak supply current over the settled one, and the
* time from the start of the ramp after which it stays within 1%.
* The time step is bounded at 1 us: a run at 100 ns reads the same peak (1.0000)
* and a settling time 0.6 us shorter at tt_1v80_27. About 6 s a corner.
.param sig_pk=0
.include benches/harness.sp
vdd vdd 0 pwl(0 0 1m {vdd})
es1 s1 0 vdd 0 1
es2 s2 0 vdd 0 1
.save i(vdd) vcm xf.xbias.sr0 rlu xf.i1p xf.i1n xf.q1p xf.q1n xf.i2p xf.i2n xf.q2p xf.q2n outip outin outqp outqn
.control
set num_threads=1
tran 1u 1.09m 0 1u uic
write startup_slow.raw
.endc
.end
