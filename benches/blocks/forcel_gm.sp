* forcel_gm block bench: G, g_out, A0, excess phase, NEF and headroom
* --schematic only: the table probes devices by name
.param vid_pk=0.1
vdd vdd 0 {vdd}
* real bias
xb vbn vbc vbp vcm vdd 0 forcel_bias
* stand-in CMFB master
icf vcmfb 0 10u
xrf vcmfb vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.25
* inputs and outputs held at VCM
bip inp_dc 0 v=v(vcm)
vin inp inp_dc dc 0 ac 0.5 sin(0 {vid_pk/2} 1.75meg)
vinn inn_dc inn dc 0 ac 0.5 sin(0 {vid_pk/2} 1.75meg)
bin inn_dc 0 v=v(vcm)
bop op_dc 0 v=v(vcm)
vop op_dc outp dc 0 ac 0
von on_dc outn dc 0 ac 0
bon on_dc 0 v=v(vcm)
x1 inp inn outp outn vbn vbc vbp vcmfb vdd 0 forcel_gm
* output current, 1 V per A
* temperature for 4kT
btemp tempc 0 v=temper
hop io1 0 vop 0.5
hon iout io1 von -0.5
.control
set num_threads=1
op
let vcm_v = v(vcm)
echo "vcm = $&vcm_v"
let idd_ua = -i(vdd)*1e6
set tc = "$&v(tempc)"
echo "idd_ua = $&idd_ua"
* Vds - Vdsat, one half
let h_m1 = v(x1.d1) - v(x1.s1) - @m.x1.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let h_m3 = v(x1.s1) - @m.x1.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let h_m5 = v(outn) - v(x1.d1) - @m.x1.xm5.msky130_fd_pr__nfet_01v8[vdsat]
let h_m7 = v(vdd) - v(outp) - @m.x1.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let h_m9 = v(vdd) - v(outp) - @m.x1.xm9.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo "hr_in = $&h_m1"
echo "hr_tail = $&h_m3"
echo "hr_casc = $&h_m5"
echo "hr_load = $&h_m7"
echo "hr_steer = $&h_m9"
let gm_in = @m.x1.xm1.msky130_fd_pr__nfet_01v8[gm]
echo "gm_in_us = $&gm_in"
let gds7 = @m.x1.xm7.msky130_fd_pr__pfet_01v8_lvt[gds]
let gds9 = @m.x1.xm9.msky130_fd_pr__pfet_01v8_lvt[gds]
let gds5 = @m.x1.xm5.msky130_fd_pr__nfet_01v8[gds]
let gds1 = @m.x1.xm1.msky130_fd_pr__nfet_01v8[gds]
let gm5 = @m.x1.xm5.msky130_fd_pr__nfet_01v8[gm]
echo "gds_load = $&gds7"
echo "gds_steer = $&gds9"
echo "gds_casc = $&gds5"
echo "gds_in = $&gds1"
echo "gm_casc = $&gm5"
* G and excess phase
ac dec 20 10k 100meg
let g = -(i(vop)-i(von))/2
let gmag = mag(g)
let gph = cph(g)
meas ac g_lf find gmag at=100k
meas ac ph5 find gph at=5meg
meas ac ph10 find gph at=10meg
let g_us = g_lf*1e6
let dly5 = -ph5/(2*pi*5e6)*1e9
let dly10 = -ph10/(2*pi*10e6)*1e9
echo "g_us = $&g_us"
set glf = "$&g_lf"
echo "delay_5mhz_ns = $&dly5"
echo "delay_10mhz_ns = $&dly10"
* output conductance per side
alter vin ac = 0
alter vinn ac = 0
alter vop ac = 0.5
alter von ac = -0.5
ac lin 1 100k 100k
let gout = -real(i(vop)-i(von))/2/0.5
let gout_us = gout*1e6
let a0 = 2*$glf/gout
echo "gout_us = $&gout_us"
echo "a0 = $&a0"
* NEF: input noise against 4kT/G
alter vop ac = 0
alter von ac = 0
alter vin ac = 1
let kt4 = 4*1.380649e-23*(273.15+$tc)
set kt4v = "$&kt4"
noise v(iout) vin lin 1 1meg 1meg
let nef = inoise_spectrum^2*$glf/$kt4v
echo "nef = $&nef"
noise v(iout) vin lin 1 100k 100k
let nef100k = inoise_spectrum^2*$glf/$kt4v
echo "nef_100k = $&nef100k"
.endc
.end
