* Forcel trim bench deck: the filter at one code, driven by forcel.trimbench
.param sig_pk=0
.include benches/harness.sp
.include benches/nodeset.sp
vdd vdd 0 {vdd}
es1 s1 0 vdd 0 1
es2 s2 0 vdd 0 1
* lone res_high_po: proves each temperature
irl 0 rlone 10u
xrl rlone 0 0 sky130_fd_pr__res_high_po w=1.41 l=100
* node-pair drives, off until used
id1i xf.i1n xf.i1p dc 0 ac 0
id1q xf.q1n xf.q1p dc 0 ac 0
id2i xf.i2n xf.i2p dc 0 ac 0
id2q xf.q2n xf.q2p dc 0 ac 0
id3i outin outip dc 0 ac 0
id3q outqn outqp dc 0 ac 0
* KLU: the extraction's matrix
.options klu
.control
set num_threads=1
save outip outin outqp outqn vcm vdd i(vdd) rlone xf.xbias.sr0 rlu xf.i1p xf.i1n xf.q1p xf.q1n xf.i2p xf.i2n xf.q2p xf.q2n
.endc
.end
