* explore v1
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
xb vbn vbc vbp vcm vddb 0 forcel_bias
xr ra 0 0 sky130_fd_pr__res_high_po w=1.41 l=3.76
vra ra 0 1
vtl tl 0 0.35
xtl tl vbn 0 0 sky130_fd_pr__nfet_01v8 w=5.3333 l=8 ad=1.547 as=1.547 pd=11.246 ps=11.246
icf vcmfb 0 10u
xrf vcmfb vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.25
bip inp_dc 0 v=v(vcm)
vin inp inp_dc dc 0 ac 0.5
vinn inn_dc inn dc 0 ac 0.5
bin inn_dc 0 v=v(vcm)
bop op_dc 0 v=v(vcm)
vop op_dc outp dc 0 ac 0
von on_dc outn dc 0 ac 0
bon on_dc 0 v=v(vcm)
x1 inp inn outp outn vbn vbc vbp vcmfb vdd 0 forcel_gm
.control
set num_threads=1
op
let rseg = -1/i(vra)
let iu_ua = -i(vtl)*1e6
let ibias_ua = -i(vddb)*1e6
let vcm = v(vcm)
let vbc = v(vbc)
let vbn = v(vbn)
let vbp = v(vbp)
let vt = v(xb.t)
let vx = v(xb.x)
let h_m1 = v(x1.d1) - v(x1.s1) - @m.x1.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let h_m3 = v(x1.s1) - @m.x1.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let h_m5 = v(outn) - v(x1.d1) - @m.x1.xm5.msky130_fd_pr__nfet_01v8[vdsat]
let h_m7 = v(vdd) - v(outp) - @m.x1.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let vds3 = @m.x1.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let vds1 = @m.x1.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let vds5 = @m.x1.xm5.msky130_fd_pr__nfet_01v8[vdsat]
let vgs1 = v(vcm)-v(x1.s1)
let vgs5 = v(vbc)-v(x1.d1)
echo "rseg = $&rseg"
set rs = "$&rseg"
echo "iu_ua = $&iu_ua"
echo "ibias_ua = $&ibias_ua"
echo "vcm = $&vcm"
echo "vbc = $&vbc"
echo "vbn = $&vbn"
echo "vbp = $&vbp"
echo "vt = $&vt"
echo "vx = $&vx"
echo "hr_in = $&h_m1"
echo "hr_casc = $&h_m5"
echo "hr_tail = $&h_m3"
echo "hr_load = $&h_m7"
echo "vdsat_tail = $&vds3"
echo "vdsat_in = $&vds1"
echo "vdsat_casc = $&vds5"
echo "vgs_in = $&vgs1"
echo "vgs_casc = $&vgs5"
ac lin 1 100k 100k
let g = -real(i(vop)-i(von))/2
let g_us = g*1e6
let gr = g*$rs*7
echo "g_us = $&g_us"
echo "g_r = $&gr"
.endc
.end
