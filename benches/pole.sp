* Forcel pole bench: the drawn pole alone, biased and held as in the filter
.include spice/forcel_bias.spice
.include spice/forcel_cmfb.spice
vdd vdd 0 {vdd}
xbias vbn vbc vbp vcm vdd 0 forcel_bias
xp aip ain aqp aqn oip oin oqp oqn cfi cfq vbn vbc vbp enb enbb enc encb
+ ta0 ta1 ta2 ta3 ta4 ta5 tab0 tab1 tab2 tab3 tab4 tab5
+ tb0 tb1 tb2 tb3 tb4 tb5 tbb0 tbb1 tbb2 tbb3 tbb4 tbb5
+ tc0 tc1 tc2 tc3 tc4 tc5 tcb0 tcb1 tcb2 tcb3 tcb4 tcb5 vdd 0 forcel_pole
xci oip oin vcm cfi vbn vdd 0 forcel_cmfb
xcq oqp oqn vcm cfq vbn vdd 0 forcel_cmfb
* mode 1 (S1 S2 = 11): EN_B and EN_C high
venb enb 0 {vdd}
eenbb enbb 0 vdd enb 1
venc enc 0 {vdd}
eencb encb 0 vdd enc 1
* trim code 29, lines as the decode sets them
.include benches/trim_lines.sp
* inputs centred on VCM; AC: a unit differential on I, then on Q
bcm cmsrc 0 v=v(vcm)
vaip aip cmsrc dc 0 ac 0
vain cmsrc ain dc 0 ac 0
vaqp aqp cmsrc dc 0 ac 0
vaqn cmsrc aqn dc 0 ac 0
* a DC load on each node: the pole alone integrates, so 26.7 kOhm a side to VCM (a
* quarter of G, differential) sets its DC gain; it adds to g only, not to C or Gx
rtip oip vcm 26.7k
rtin oin vcm 26.7k
rtqp oqp vcm 26.7k
rtqn oqn vcm 26.7k
* node drives (off until their run): differential into each pair, common mode into I
idi oin oip dc 0 ac 0
idq oqn oqp dc 0 ac 0
icm 0 oip dc 0 ac 0
icn 0 oin dc 0 ac 0
.control
set num_threads=1
op
write pole_op.raw vcm oip oin oqp oqn
foreach m 1 2 3
  if $m = 1
    set fm = 1.75meg
  end
  if $m = 2
    alter venc dc = 0
    set fm = 2.5meg
  end
  if $m = 3
    alter venb dc = 0
    set fm = 5meg
  end
  alter vaip acmag = 0.5
  alter vain acmag = 0.5
  ac lin 1 $fm $fm
  write pole_m{$m}_a.raw oip oin oqp oqn
  alter vaip acmag = 0
  alter vain acmag = 0
  alter vaqp acmag = 0.5
  alter vaqn acmag = 0.5
  ac lin 1 $fm $fm
  write pole_m{$m}_b.raw oip oin oqp oqn
  alter vaqp acmag = 0
  alter vaqn acmag = 0
  foreach d idi idq
    alter $d acmag = 1
    ac lin 1 $fm $fm
    write pole_m{$m}_{$d}.raw oip oin oqp oqn
    alter $d acmag = 0
  end
end
* common mode: 0.5 A into each side of the I pair, mode 3, at 1.75 MHz
alter icm acmag = 0.5
alter icn acmag = 0.5
ac lin 1 1.75meg 1.75meg
write pole_cm.raw oip oin
.endc
.end
