* Forcel start-up bench (the project's own short bench, DR6, review FC5): the whole
* filter in mode 1 from a 1 us VDD ramp, every node starting at 0 V, run to 90 us.
* forcel.post startup checks the operating point at the end and prints the settled
* supply current (its mean over the last 20 us) over I_U and the worst node common
* mode; for a working state also the peak supply current over the settled one and
* the time, from the start of the ramp, after which it stays within 1%.
* The time step is bounded at 50 ns: the peak then reads within 0.1% of a run at
* 10 ns (ss_1v62_m40: 1.3189 against 1.3192; at 200 ns it read 1.299).
.param sig_pk=0
.include benches/harness.sp
vdd vdd 0 pwl(0 0 1u {vdd})
es1 s1 0 vdd 0 1
es2 s2 0 vdd 0 1
.save i(vdd) vcm xf.xbias.sr0 rlu xf.i1p xf.i1n xf.q1p xf.q1n xf.i2p xf.i2n xf.q2p xf.q2n outip outin outqp outqn
.control
set num_threads=1
tran 50n 90u 0 50n uic
write startup.raw
.endc
.end
