* Forcel current bench: idle supply current in each mode, from a transient that
* starts with a VDD ramp (DR6: never from .op), no signal; the next stage runs from
* its own supply (DR10). forcel.post current averages the current over the last
* 20 us and prints idd_ma per mode and idd_mode_delta_pct.
.param sig_pk=0
.include benches/harness.sp
vdd vdd 0 pwl(0 0 10u {vdd})
es1 s1 0 vdd 0 1
es2 s2 0 vdd 0 1
.save i(vdd) vcm xf.xbias.sr0 rlu xf.i1p xf.i1n xf.q1p xf.q1n xf.i2p xf.i2n xf.q2p xf.q2n outip outin outqp outqn
.control
set num_threads=1
tran 100n 150u 0 200n uic
write cur_m1.raw
alter es2 gain = 0
tran 100n 150u 0 200n uic
write cur_m2.raw
alter es1 gain = 0
tran 100n 150u 0 200n uic
write cur_m3.raw
.endc
.end
