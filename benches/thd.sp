* Forcel THD bench: mode 1, 100 mV peak differential on I and on Q in quadrature
* (50 mV a side) at 1.75 MHz; forcel.post thd takes harmonics 2 to 5 of each output
* over the last 4 whole periods, after 2.5 us of settling (the slowest of the
* prototype's poles decays with 0.21 us in mode 1). At tt_1v80_27 (signoff sim thd
* --schematic, 2026-12-22) 6 us of settling gave -66.015 dBc against -66.021, and
* steps of 2 ns -66.002 against the 4 ns here (-66.015 dBc, both after 6 us); the
* extracted pole's many fingers make each step about four times as long as on the
* schematic.
.param sig_pk=0.05
.include benches/harness.sp
vdd vdd 0 {vdd}
es1 s1 0 vdd 0 1
es2 s2 0 vdd 0 1
.save i(vdd) vcm xf.xbias.sr0 rlu xf.i1p xf.i1n xf.q1p xf.q1n xf.i2p xf.i2n xf.q2p xf.q2n outip outin outqp outqn
.control
set num_threads=1
* the idle operating point (sources at their DC value 0) for the check: the
* transient's own start has the Q tone's -50 mV a side at t = 0
op
write op.raw i(vdd) vcm xf.xbias.sr0 rlu xf.i1p xf.i1n xf.q1p xf.q1n xf.i2p xf.i2n xf.q2p xf.q2n outip outin outqp outqn
tran 4n 4.7857143u 0 4n
write thd.raw
.endc
.end
