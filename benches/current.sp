* Forcel current bench: idle supply current of each mode in one transient
.param sig_pk=0
.include benches/harness.sp
* VDD ramp: the working state from start-up, not from .op
vdd vdd 0 pwl(0 0 10u {vdd})
* mode sequence: 11, 10 at 50 us, 00 at 70 us
vm1 m1 0 pwl(0 1 70u 1 70.01u 0)
vm2 m2 0 pwl(0 1 50u 1 50.01u 0)
bs1 s1 0 v=v(vdd)*v(m1)
bs2 s2 0 v=v(vdd)*v(m2)
.save i(vdd) vcm xf.xbias.sr0 rlu xf.i1p xf.i1n xf.q1p xf.q1n xf.i2p xf.i2n xf.q2p xf.q2n outip outin outqp outqn
* KLU: the extraction's matrix
.options klu
.control
set num_threads=1
tran 100n 90u 0 200n uic
write cur.raw
.endc
.end
