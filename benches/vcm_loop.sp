Forcel VCM loop bench: the bias's VCM regulator opened at XA's gate in the whole filter
.param sig_pk=0
* load on the VCM pin
.param cpin=1e-18
.include benches/harness.sp
.include benches/nodeset.sp
vdd vdd 0 {vdd}
es1 s1 0 vdd 0 1
es2 s2 0 vdd 0 1
cpin vcm 0 {cpin}
.options klu
.control
set num_threads=1
* voltage injection, then current injection, at the break
alter @v.xf.xbias.vz[acmag] = 1
ac dec 20 1k 1g
rusage totiter > opiter.txt
write loop_v.raw v(xf.xbias.ga) v(xf.xbias.gax)
alter @v.xf.xbias.vz[acmag] = 0
alter @i.xf.xbias.iz[acmag] = 1
ac dec 20 1k 1g
rusage totiter >> opiter.txt
write loop_i.raw i(v.xf.xbias.vz)
.endc
.end
