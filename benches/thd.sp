* Forcel THD bench: mode 1, 100 mV peak differential in quadrature at 1.75 MHz
* 50 mV a side
.param sig_pk=0.05
.include benches/harness.sp
.include benches/nodeset.sp
vdd vdd 0 {vdd}
es1 s1 0 vdd 0 1
es2 s2 0 vdd 0 1
.save i(vdd) vcm xf.xbias.sr0 rlu xf.i1p xf.i1n xf.q1p xf.q1n xf.i2p xf.i2n xf.q2p xf.q2n outip outin outqp outqn
* KLU: the extraction's matrix
.options klu
.control
set num_threads=1
* idle operating point, sources at DC
op
rusage totiter > opiter.txt
write op.raw i(vdd) vcm xf.xbias.sr0 rlu xf.i1p xf.i1n xf.q1p xf.q1n xf.i2p xf.i2n xf.q2p xf.q2n outip outin outqp outqn
* 2.5 us settling, then 4 periods
tran 4n 4.7857143u 0 4n
* the transient's own operating point: total less its steps' iterations
rusage totiter >> opiter.txt
rusage traniter >> opiter.txt
write thd.raw
.endc
.end
