* scaled transconductors' block bench: n/12 G against forcel_gm, A0, excess phase
vdd vdd 0 {vdd}
* real bias
xb vbn vbc vbp vcm vdd 0 forcel_bias
* stand-in CMFB master
icf vcmfb 0 10u
xrf vcmfb vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.25
* one input pair for all cells, at VCM
bip inp_dc 0 v=v(vcm)
vin inp inp_dc dc 0 ac 0.5
vinn inn_dc inn dc 0 ac 0.5
bin inn_dc 0 v=v(vcm)
* each cell's outputs held at VCM by its own sources
x1 inp inn o1p o1n vbn vbc vbp vcmfb vdd 0 forcel_gm
bop1 op1_dc 0 v=v(vcm)
vop1 op1_dc o1p dc 0 ac 0
von1 on1_dc o1n dc 0 ac 0
bon1 on1_dc 0 v=v(vcm)
x2 inp inn o2p o2n vbn vbc vbp vcmfb vdd 0 forcel_gm2
bop2 op2_dc 0 v=v(vcm)
vop2 op2_dc o2p dc 0 ac 0
von2 on2_dc o2n dc 0 ac 0
bon2 on2_dc 0 v=v(vcm)
x3 inp inn o3p o3n vbn vbc vbp vcmfb vdd 0 forcel_gm3
bop3 op3_dc 0 v=v(vcm)
vop3 op3_dc o3p dc 0 ac 0
von3 on3_dc o3n dc 0 ac 0
bon3 on3_dc 0 v=v(vcm)
x4 inp inn o4p o4n vbn vbc vbp vcmfb vdd 0 forcel_gm4
bop4 op4_dc 0 v=v(vcm)
vop4 op4_dc o4p dc 0 ac 0
von4 on4_dc o4n dc 0 ac 0
bon4 on4_dc 0 v=v(vcm)
.control
set num_threads=1
op
* G at 100 kHz, every cell at once
ac lin 1 100k 100k
let gl1 = mag(-(i(vop1)-i(von1))/2)
let gl2 = mag(-(i(vop2)-i(von2))/2)
let gl3 = mag(-(i(vop3)-i(von3))/2)
let gl4 = mag(-(i(vop4)-i(von4))/2)
let g_us = gl1*1e6
echo "g_unit_us = $&g_us"
let e2 = 100*(gl2/(gl1*2/12) - 1)
let e3 = 100*(gl3/(gl1*3/12) - 1)
let e4 = 100*(gl4/(gl1*4/12) - 1)
echo "g_ratio_err_pct = $&e2"
echo "g_ratio_err_pct = $&e3"
echo "g_ratio_err_pct = $&e4"
echo "g_ratio_err_pct_gm2 = $&e2"
echo "g_ratio_err_pct_gm3 = $&e3"
echo "g_ratio_err_pct_gm4 = $&e4"
set g1 = "$&gl1"
set g2 = "$&gl2"
set g3 = "$&gl3"
set g4 = "$&gl4"
* excess phase at 5 MHz
ac lin 1 5meg 5meg
foreach k 1 2 3 4
  let dly = -cph(-(i(vop{$k})-i(von{$k}))/2)/(2*pi*5e6)*1e9
  echo "delay_5mhz_ns_gm$k = $&dly"
end
* output conductance per side, every cell at once
alter vin ac = 0
alter vinn ac = 0
foreach k 1 2 3 4
  alter vop{$k} ac = 0.5
  alter von{$k} ac = -0.5
end
ac lin 1 100k 100k
let a01 = 2*$g1/(-real(i(vop1)-i(von1)))
let a02 = 2*$g2/(-real(i(vop2)-i(von2)))
let a03 = 2*$g3/(-real(i(vop3)-i(von3)))
let a04 = 2*$g4/(-real(i(vop4)-i(von4)))
echo "a0_gm1 = $&a01"
echo "a0_gm2 = $&a02"
echo "a0_gm3 = $&a03"
echo "a0_gm4 = $&a04"
.endc
.end
