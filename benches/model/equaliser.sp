* Model bench, one of the top's node equalisers alone
.include spice/forcel_bias.spice
vdd vdd 0 {vdd}
xbias vbn vbc vbp vcm vdd 0 forcel_bias
* its node at VCM, driven alone
bcm cmsrc 0 v=v(vcm)
vt node cmsrc dc 0 ac 1
* the equaliser, its instance from the top's netlist, goes here
.control
set num_threads=1
op
write eq_op.raw node vcm
ac lin 1 1.75meg 1.75meg
write eq.raw i(vt)
.endc
.end
