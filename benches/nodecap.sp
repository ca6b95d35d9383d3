* Forcel node-capacitance bench: each node pair's capacitance at each mode's fo
.param sig_pk=0
.include benches/harness.sp
.include benches/nodeset.sp
vdd vdd 0 {vdd}
es1 s1 0 vdd 0 1
es2 s2 0 vdd 0 1
* differential drives, off until used
id1i xf.i1n xf.i1p dc 0 ac 0
id1q xf.q1n xf.q1p dc 0 ac 0
id2i xf.i2n xf.i2p dc 0 ac 0
id2q xf.q2n xf.q2p dc 0 ac 0
id3i outin outip dc 0 ac 0
id3q outqn outqp dc 0 ac 0
* lone bank, switched like the filter's
xlb lbp lbn lenb lenbb lenc lencb
+ xf.ta0 xf.ta1 xf.ta2 xf.ta3 xf.ta4 xf.ta5 xf.tab0 xf.tab1 xf.tab2 xf.tab3 xf.tab4 xf.tab5 xf.tb0 xf.tb1 xf.tb2 xf.tb3 xf.tb4 xf.tb5 xf.tbb0 xf.tbb1 xf.tbb2 xf.tbb3 xf.tbb4 xf.tbb5 xf.tc0 xf.tc1 xf.tc2
+  xf.tc3 xf.tc4 xf.tc5 xf.tcb0 xf.tcb1 xf.tcb2 xf.tcb3 xf.tcb4 xf.tcb5 vdd 0 forcel_bank
elenb lenb 0 s1 0 1
elenbb lenbb 0 vdd s1 1
elenc lenc 0 s2 0 1
elencb lencb 0 vdd s2 1
* top plates to VCM: 1 GOhm, negligible at fo
rlbp lbp vcm 1g
rlbn lbn vcm 1g
ilb lbn lbp dc 0 ac 1
* KLU: the extraction's matrix
.options klu
.save i(vdd) vcm xf.xbias.sr0 rlu xf.i1p xf.i1n xf.q1p xf.q1n xf.i2p xf.i2n xf.q2p xf.q2n outip outin outqp outqn lbp lbn
.control
set num_threads=1
op
rusage totiter > opiter.txt
write op.raw i(vdd) vcm xf.xbias.sr0 rlu xf.i1p xf.i1n xf.q1p xf.q1n xf.i2p xf.i2n xf.q2p xf.q2n outip outin outqp outqn
* modes 1, 2, 3 at nominal fo
foreach m 1 2 3
  if $m = 2
    alter es2 gain = 0
  end
  if $m = 3
    alter es1 gain = 0
  end
  if $m = 1
    set fm = 1.75meg
  end
  if $m = 2
    set fm = 2.5meg
  end
  if $m = 3
    set fm = 5meg
  end
  foreach d id1i id1q id2i id2q id3i id3q
    alter $d acmag = 1
    ac lin 1 $fm $fm
    rusage totiter >> opiter.txt
    write nodecap_m{$m}_{$d}.raw xf.i1p xf.i1n xf.q1p xf.q1n xf.i2p xf.i2n xf.q2p xf.q2n outip outin outqp outqn lbp lbn
    alter $d acmag = 0
  end
end
.endc
.end
