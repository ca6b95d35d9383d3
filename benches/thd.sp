* Forcel THD bench: mode 1, 100 mV peak differential in quadrature at 1.75 MHz
* 50 mV a side
.param sig_pk=0.05
.include benches/harness.sp
.include benches/nodeset.sp
vdd vdd 0 {vdd}
* mode 1 (S1 S2 = 11) unless set
.param mode=1
es1 s1 0 vdd 0 {min(1, 3 - mode)}
es2 s2 0 vdd 0 {max(0, 2 - mode)}
.save i(vdd) vcm xf.xbias.sr0 rlu xf.i1p xf.i1n xf.q1p xf.q1n xf.i2p xf.i2n xf.q2p xf.q2n outip outin outqp outqn
* KLU: the extraction's matrix
.options klu
.control
set num_threads=1
* 2.5 us settling, then 2 periods; steps on the FFT grid
tran 8.9285714n 3.6428571u 0 8.9285714n
* its operating point, the idle one: total less its steps
rusage totiter > opiter.txt
rusage traniter >> opiter.txt
write thd.raw
.endc
.end
