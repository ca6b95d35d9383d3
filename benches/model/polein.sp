* Model bench, the drawn pole's inputs: their capacitance a side
.include spice/forcel_bias.spice
.include spice/forcel_cmfb.spice
vdd vdd 0 {vdd}
xbias vbn vbc vbp vcm vdd 0 forcel_bias
bcm cm 0 v=v(vcm)
xp aip ain aqp aqn oip oin oqp oqn cfi cfq vbn vbc vbp enb enbb enc encb
+ ta0 ta1 ta2 ta3 ta4 ta5 tab0 tab1 tab2 tab3 tab4 tab5
+ tb0 tb1 tb2 tb3 tb4 tb5 tbb0 tbb1 tbb2 tbb3 tbb4 tbb5
+ tc0 tc1 tc2 tc3 tc4 tc5 tcb0 tcb1 tcb2 tcb3 tcb4 tcb5 vdd 0 forcel_pole
xci oip oin vcm cfi vbn vdd 0 forcel_cmfb
xcq oqp oqn vcm cfq vbn vdd 0 forcel_cmfb
* nodes held at VCM, as cells.sp holds a cell's outputs
voip oip cm dc 0
voin oin cm dc 0
voqp oqp cm dc 0
voqn oqn cm dc 0
* mode 1, trim code 29
eenb enb 0 vdd 0 1
eenbb enbb 0 vdd enb 1
eenc enc 0 vdd 0 1
eencb encb 0 vdd enc 1
.include benches/trim_lines.sp
* inputs at VCM, off until their run
vaip aip cm dc 0 ac 0
vain ain cm dc 0 ac 0
vaqp aqp cm dc 0 ac 0
vaqn aqn cm dc 0 ac 0
.control
set num_threads=1
op
write polein_op.raw v(aip) v(oip) v(cfi) v(cfq)
* I pair driven differentially, Q held
alter vaip acmag = 0.5
alter vain acmag = -0.5
ac lin 1 1.75meg 1.75meg
write polein_i.raw i(vaip) i(vain)
alter vaip acmag = 0
alter vain acmag = 0
alter vaqp acmag = 0.5
alter vaqn acmag = -0.5
ac lin 1 1.75meg 1.75meg
write polein_q.raw i(vaqp) i(vaqn)
.endc
.end
