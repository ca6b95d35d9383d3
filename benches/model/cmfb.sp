* Model bench, the CMFB alone: its sensed inputs' capacitance
vdd vdd 0 {vdd}
xb vbn vbc vbp vcm vdd 0 forcel_bias
bcm cm 0 v=v(vcm)
* its output loaded by a cell, as on a node
vgip gip cm dc 0
vgin gin cm dc 0
vgop gop cm dc 0
vgon gon cm dc 0
xg gip gin gop gon vbn vbc vbp cf vdd 0 forcel_gm
* sensed inputs at VCM: the loop's balance
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac -0.5
xc sp sn vcm cf vbn vdd 0 forcel_cmfb
.control
set num_threads=1
op
write cmfb_op.raw v(sp) v(sn) v(cf) vcm
* differential, as a node's drive
ac lin 1 1.75meg 1.75meg
write cmfb_y.raw i(vsp) i(vsn)
.endc
.end
