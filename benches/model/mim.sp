* Model bench, one of the top's MIM trims alone
* its size from the top's netlist
.param mim_w=0 mim_l=0
vt t 0 dc 0 ac 1
xc t 0 sky130_fd_pr__cap_mim_m3_1 w={mim_w} l={mim_l}
.control
set num_threads=1
ac lin 1 1.75meg 1.75meg
write mim.raw i(vt)
.endc
.end
