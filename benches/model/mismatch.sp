* Model bench, mismatch: 8 of each cell and 8 banks
vdd vdd 0 {vdd}
xb vbn vbc vbp vcm vdd 0 forcel_bias
bcm cm 0 v=v(vcm)
vip ip cm dc 0 ac 0.5
ein in cm cm ip 1
* banks in mode 1
eenb enb 0 vdd 0 1
eenbb enbb 0 vdd enb 1
eenc enc 0 vdd 0 1
eencb encb 0 vdd enc 1
.include benches/trim_lines.sp
* separate instances: one draw each
* cell pair 1
vgp1 gp1 cm dc 0
vgn1 gn1 cm dc 0
xg1 ip in gp1 gn1 vbn vbc vbp gf1 vdd 0 forcel_gm
xgc1 gp1 gn1 vcm gf1 vbn vdd 0 forcel_cmfb
vxp1 xp1 cm dc 0
vxn1 xn1 cm dc 0
xx1 ip in xp1 xn1 vbn vbc vbp xf1 vdd 0 forcel_gmx
xxc1 xp1 xn1 vcm xf1 vbn vdd 0 forcel_cmfb
vbp1 bp1 cm dc 0 ac 1
vbn1 bn1 cm dc 0 ac 1
xbk1 bp1 bn1 enb enbb enc encb
+ ta0 ta1 ta2 ta3 ta4 ta5 tab0 tab1 tab2 tab3 tab4 tab5
+ tb0 tb1 tb2 tb3 tb4 tb5 tbb0 tbb1 tbb2 tbb3 tbb4 tbb5
+ tc0 tc1 tc2 tc3 tc4 tc5 tcb0 tcb1 tcb2 tcb3 tcb4 tcb5 vdd 0 forcel_bank
* cell pair 2
vgp2 gp2 cm dc 0
vgn2 gn2 cm dc 0
xg2 ip in gp2 gn2 vbn vbc vbp gf2 vdd 0 forcel_gm
xgc2 gp2 gn2 vcm gf2 vbn vdd 0 forcel_cmfb
vxp2 xp2 cm dc 0
vxn2 xn2 cm dc 0
xx2 ip in xp2 xn2 vbn vbc vbp xf2 vdd 0 forcel_gmx
xxc2 xp2 xn2 vcm xf2 vbn vdd 0 forcel_cmfb
vbp2 bp2 cm dc 0 ac 1
vbn2 bn2 cm dc 0 ac 1
xbk2 bp2 bn2 enb enbb enc encb
+ ta0 ta1 ta2 ta3 ta4 ta5 tab0 tab1 tab2 tab3 tab4 tab5
+ tb0 tb1 tb2 tb3 tb4 tb5 tbb0 tbb1 tbb2 tbb3 tbb4 tbb5
+ tc0 tc1 tc2 tc3 tc4 tc5 tcb0 tcb1 tcb2 tcb3 tcb4 tcb5 vdd 0 forcel_bank
* cell pair 3
vgp3 gp3 cm dc 0
vgn3 gn3 cm dc 0
xg3 ip in gp3 gn3 vbn vbc vbp gf3 vdd 0 forcel_gm
xgc3 gp3 gn3 vcm gf3 vbn vdd 0 forcel_cmfb
vxp3 xp3 cm dc 0
vxn3 xn3 cm dc 0
xx3 ip in xp3 xn3 vbn vbc vbp xf3 vdd 0 forcel_gmx
xxc3 xp3 xn3 vcm xf3 vbn vdd 0 forcel_cmfb
vbp3 bp3 cm dc 0 ac 1
vbn3 bn3 cm dc 0 ac 1
xbk3 bp3 bn3 enb enbb enc encb
+ ta0 ta1 ta2 ta3 ta4 ta5 tab0 tab1 tab2 tab3 tab4 tab5
+ tb0 tb1 tb2 tb3 tb4 tb5 tbb0 tbb1 tbb2 tbb3 tbb4 tbb5
+ tc0 tc1 tc2 tc3 tc4 tc5 tcb0 tcb1 tcb2 tcb3 tcb4 tcb5 vdd 0 forcel_bank
* cell pair 4
vgp4 gp4 cm dc 0
vgn4 gn4 cm dc 0
xg4 ip in gp4 gn4 vbn vbc vbp gf4 vdd 0 forcel_gm
xgc4 gp4 gn4 vcm gf4 vbn vdd 0 forcel_cmfb
vxp4 xp4 cm dc 0
vxn4 xn4 cm dc 0
xx4 ip in xp4 xn4 vbn vbc vbp xf4 vdd 0 forcel_gmx
xxc4 xp4 xn4 vcm xf4 vbn vdd 0 forcel_cmfb
vbp4 bp4 cm dc 0 ac 1
vbn4 bn4 cm dc 0 ac 1
xbk4 bp4 bn4 enb enbb enc encb
+ ta0 ta1 ta2 ta3 ta4 ta5 tab0 tab1 tab2 tab3 tab4 tab5
+ tb0 tb1 tb2 tb3 tb4 tb5 tbb0 tbb1 tbb2 tbb3 tbb4 tbb5
+ tc0 tc1 tc2 tc3 tc4 tc5 tcb0 tcb1 tcb2 tcb3 tcb4 tcb5 vdd 0 forcel_bank
* cell pair 5
vgp5 gp5 cm dc 0
vgn5 gn5 cm dc 0
xg5 ip in gp5 gn5 vbn vbc vbp gf5 vdd 0 forcel_gm
xgc5 gp5 gn5 vcm gf5 vbn vdd 0 forcel_cmfb
vxp5 xp5 cm dc 0
vxn5 xn5 cm dc 0
xx5 ip in xp5 xn5 vbn vbc vbp xf5 vdd 0 forcel_gmx
xxc5 xp5 xn5 vcm xf5 vbn vdd 0 forcel_cmfb
vbp5 bp5 cm dc 0 ac 1
vbn5 bn5 cm dc 0 ac 1
xbk5 bp5 bn5 enb enbb enc encb
+ ta0 ta1 ta2 ta3 ta4 ta5 tab0 tab1 tab2 tab3 tab4 tab5
+ tb0 tb1 tb2 tb3 tb4 tb5 tbb0 tbb1 tbb2 tbb3 tbb4 tbb5
+ tc0 tc1 tc2 tc3 tc4 tc5 tcb0 tcb1 tcb2 tcb3 tcb4 tcb5 vdd 0 forcel_bank
* cell pair 6
vgp6 gp6 cm dc 0
vgn6 gn6 cm dc 0
xg6 ip in gp6 gn6 vbn vbc vbp gf6 vdd 0 forcel_gm
xgc6 gp6 gn6 vcm gf6 vbn vdd 0 forcel_cmfb
vxp6 xp6 cm dc 0
vxn6 xn6 cm dc 0
xx6 ip in xp6 xn6 vbn vbc vbp xf6 vdd 0 forcel_gmx
xxc6 xp6 xn6 vcm xf6 vbn vdd 0 forcel_cmfb
vbp6 bp6 cm dc 0 ac 1
vbn6 bn6 cm dc 0 ac 1
xbk6 bp6 bn6 enb enbb enc encb
+ ta0 ta1 ta2 ta3 ta4 ta5 tab0 tab1 tab2 tab3 tab4 tab5
+ tb0 tb1 tb2 tb3 tb4 tb5 tbb0 tbb1 tbb2 tbb3 tbb4 tbb5
+ tc0 tc1 tc2 tc3 tc4 tc5 tcb0 tcb1 tcb2 tcb3 tcb4 tcb5 vdd 0 forcel_bank
* cell pair 7
vgp7 gp7 cm dc 0
vgn7 gn7 cm dc 0
xg7 ip in gp7 gn7 vbn vbc vbp gf7 vdd 0 forcel_gm
xgc7 gp7 gn7 vcm gf7 vbn vdd 0 forcel_cmfb
vxp7 xp7 cm dc 0
vxn7 xn7 cm dc 0
xx7 ip in xp7 xn7 vbn vbc vbp xf7 vdd 0 forcel_gmx
xxc7 xp7 xn7 vcm xf7 vbn vdd 0 forcel_cmfb
vbp7 bp7 cm dc 0 ac 1
vbn7 bn7 cm dc 0 ac 1
xbk7 bp7 bn7 enb enbb enc encb
+ ta0 ta1 ta2 ta3 ta4 ta5 tab0 tab1 tab2 tab3 tab4 tab5
+ tb0 tb1 tb2 tb3 tb4 tb5 tbb0 tbb1 tbb2 tbb3 tbb4 tbb5
+ tc0 tc1 tc2 tc3 tc4 tc5 tcb0 tcb1 tcb2 tcb3 tcb4 tcb5 vdd 0 forcel_bank
* cell pair 8
vgp8 gp8 cm dc 0
vgn8 gn8 cm dc 0
xg8 ip in gp8 gn8 vbn vbc vbp gf8 vdd 0 forcel_gm
xgc8 gp8 gn8 vcm gf8 vbn vdd 0 forcel_cmfb
vxp8 xp8 cm dc 0
vxn8 xn8 cm dc 0
xx8 ip in xp8 xn8 vbn vbc vbp xf8 vdd 0 forcel_gmx
xxc8 xp8 xn8 vcm xf8 vbn vdd 0 forcel_cmfb
vbp8 bp8 cm dc 0 ac 1
vbn8 bn8 cm dc 0 ac 1
xbk8 bp8 bn8 enb enbb enc encb
+ ta0 ta1 ta2 ta3 ta4 ta5 tab0 tab1 tab2 tab3 tab4 tab5
+ tb0 tb1 tb2 tb3 tb4 tb5 tbb0 tbb1 tbb2 tbb3 tbb4 tbb5
+ tc0 tc1 tc2 tc3 tc4 tc5 tcb0 tcb1 tcb2 tcb3 tcb4 tcb5 vdd 0 forcel_bank
.control
set num_threads=1
op
write mm_op.raw vcm i(vdd)
ac lin 1 100k 100k
write mm_g.raw i(vgp1) i(vgn1) i(vxp1) i(vxn1) i(vgp2) i(vgn2) i(vxp2) i(vxn2) i(vgp3) i(vgn3) i(vxp3) i(vxn3) i(vgp4) i(vgn4) i(vxp4) i(vxn4) i(vgp5) i(vgn5) i(vxp5) i(vxn5) i(vgp6) i(vgn6) i(vxp6) i(vxn6) i(vgp7) i(vgn7) i(vxp7) i(vxn7) i(vgp8) i(vgn8) i(vxp8) i(vxn8)
ac lin 1 1.75meg 1.75meg
write mm_bank.raw i(vbp1) i(vbn1) i(vbp2) i(vbn2) i(vbp3) i(vbn3) i(vbp4) i(vbn4) i(vbp5) i(vbn5) i(vbp6) i(vbn6) i(vbp7) i(vbn7) i(vbp8) i(vbn8)
.endc
.end
