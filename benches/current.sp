* Forcel current bench: idle supply current in each mode, from one transient that
* starts with a VDD ramp (DR6: never from .op), no signal; the next stage runs from
* its own supply (DR10). Mode 1 from the start, mode 2 from 50 us, mode 3 from
* 70 us (S2, then S1, falling in 10 ns: only capacitors switch). forcel.post
* current averages the current over the last 10 us of each mode (40 to 50, 60 to
* 70 and 80 to 90 us), checks the operating point at the end of each, and prints
* idd_ma per mode and idd_mode_delta_pct. The start-up settles within 1% in about
* 21 us from a 10 us ramp (start-up helper's runs); a mode's capacitors switching
* disturbs only the common-mode loops, which settle 40 dB in 2 us (forcel_cmfb
* block bench). This run and the three 150 us runs it replaces both read 1.4245 mA
* in every mode at tt_1v80_27 (signoff sim current --schematic, 2026-12-22).
.param sig_pk=0
.include benches/harness.sp
vdd vdd 0 pwl(0 0 10u {vdd})
* the mode sequence, S1 S2 = 11, 10 at 50 us, 00 at 70 us, as fractions of VDD
vm1 m1 0 pwl(0 1 70u 1 70.01u 0)
vm2 m2 0 pwl(0 1 50u 1 50.01u 0)
bs1 s1 0 v=v(vdd)*v(m1)
bs2 s2 0 v=v(vdd)*v(m2)
.save i(vdd) vcm xf.xbias.sr0 rlu xf.i1p xf.i1n xf.q1p xf.q1n xf.i2p xf.i2n xf.q2p xf.q2n outip outin outqp outqn
.control
set num_threads=1
tran 100n 90u 0 200n uic
write cur.raw
.endc
.end
