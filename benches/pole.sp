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
* trim code 29 = 011101b (the untrimmed totals), gated as the decode gates it:
* TA_k = T_k, TB_k = T_k and EN_B, TC_k = T_k and EN_C; complements VDD less the line
vta0 ta0 0 {vdd}
vta1 ta1 0 0
vta2 ta2 0 {vdd}
vta3 ta3 0 {vdd}
vta4 ta4 0 {vdd}
vta5 ta5 0 0
btb0 tb0 0 v = v(ta0) * v(enb) / v(vdd)
btb1 tb1 0 v = v(ta1) * v(enb) / v(vdd)
btb2 tb2 0 v = v(ta2) * v(enb) / v(vdd)
btb3 tb3 0 v = v(ta3) * v(enb) / v(vdd)
btb4 tb4 0 v = v(ta4) * v(enb) / v(vdd)
btb5 tb5 0 v = v(ta5) * v(enb) / v(vdd)
btc0 tc0 0 v = v(ta0) * v(enc) / v(vdd)
btc1 tc1 0 v = v(ta1) * v(enc) / v(vdd)
btc2 tc2 0 v = v(ta2) * v(enc) / v(vdd)
btc3 tc3 0 v = v(ta3) * v(enc) / v(vdd)
btc4 tc4 0 v = v(ta4) * v(enc) / v(vdd)
btc5 tc5 0 v = v(ta5) * v(enc) / v(vdd)
btab0 tab0 0 v = v(vdd) - v(ta0)
btab1 tab1 0 v = v(vdd) - v(ta1)
btab2 tab2 0 v = v(vdd) - v(ta2)
btab3 tab3 0 v = v(vdd) - v(ta3)
btab4 tab4 0 v = v(vdd) - v(ta4)
btab5 tab5 0 v = v(vdd) - v(ta5)
btbb0 tbb0 0 v = v(vdd) - v(tb0)
btbb1 tbb1 0 v = v(vdd) - v(tb1)
btbb2 tbb2 0 v = v(vdd) - v(tb2)
btbb3 tbb3 0 v = v(vdd) - v(tb3)
btbb4 tbb4 0 v = v(vdd) - v(tb4)
btbb5 tbb5 0 v = v(vdd) - v(tb5)
btcb0 tcb0 0 v = v(vdd) - v(tc0)
btcb1 tcb1 0 v = v(vdd) - v(tc1)
btcb2 tcb2 0 v = v(vdd) - v(tc2)
btcb3 tcb3 0 v = v(vdd) - v(tc3)
btcb4 tcb4 0 v = v(vdd) - v(tc4)
btcb5 tcb5 0 v = v(vdd) - v(tc5)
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
