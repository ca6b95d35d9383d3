forcel_bias loops bench: loop gain and phase margin of the VCM and VBC regulators and the core
vdd vdd 0 dc {vdd} ac 0
xb vbn vbc vbp vcm vdd 0 forcel_bias
xlb vbn vbc vbp vcm vdd lines_load
xo ovbn ovbc ovbp ovcm vdd 0 oga ogax ogb ogbx ongd ong forcel_bias_open
xlo ovbn ovbc ovbp ovcm vdd lines_load
* breaks: driving side first
vz_vcm oga ogax dc 0 ac 0
iz_vcm 0 oga dc 0 ac 0
vz_vbc ogb ogbx dc 0 ac 0
iz_vbc 0 ogb dc 0 ac 0
vz_core ongd ong dc 0 ac 0
iz_core 0 ongd dc 0 ac 0

* ---- the filter's loads on the four lines
.subckt lines_load vbn vbc vbp vcm vdd
* drains at the filter's levels
vtd tdrn 0 0.4
vld ldrn 0 {0.6*vdd}
* VBN: tails
xt1 tdrn vbn 0 0 sky130_fd_pr__nfet_01v8 w=32 l=8 m=32 ad=9.28 as=9.28 pd=64.58 ps=64.58
xt2 tdrn vbn 0 0 sky130_fd_pr__nfet_01v8 w=37.333 l=8 m=16 ad=10.83 as=10.83 pd=75.25 ps=75.25
xt3 tdrn vbn 0 0 sky130_fd_pr__nfet_01v8 w=12.8 l=8 m=12 ad=3.71 as=3.71 pd=26.18 ps=26.18
* VBP: fixed loads
xl1 ldrn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=84 l=6 m=32 ad=24.36 as=24.36 pd=168.58 ps=168.58
xl2 ldrn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=98 l=6 m=16 ad=28.42 as=28.42 pd=196.58 ps=196.58
* VBC: cascode gates
xc1 0 vbc 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 m=32 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc2 0 vbc 0 0 sky130_fd_pr__nfet_01v8 w=14 l=0.15 m=16 ad=4.06 as=4.06 pd=28.58 ps=28.58
* VCM: the six CMFB's reference gates only
xr1 0 vcm 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
xr2 0 vcm 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends lines_load

* ---- forcel_bias opened: GA | GAX, GB | GBX, NGD | NG
* change it with the cell
.subckt forcel_bias_open VBN VBC VBP VCM VDD VSS GA GAX GB GBX NGD NG
XMN1 NGD NG VSS VSS sky130_fd_pr__nfet_01v8 w=43 l=4 ad=12.47 as=12.47 pd=86.58 ps=86.58
XMN2 PG NG SR0 VSS sky130_fd_pr__nfet_01v8 w=172 l=4 ad=49.88 as=49.88 pd=344.58 ps=344.58
XRB0  SR0  SR1  VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XRB1  SR1  SR2  VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XRB2  SR2  SR3  VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XRB3  SR3  SR4  VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XRB4  SR4  SR5  VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XRB5  SR5  SR6  VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XRB6  SR6  SR7  VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XRB7  SR7  SR8  VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XRB8  SR8  SR9  VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XRB9  SR9  SR10 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XRB10 SR10 VSS  VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XMP3 PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=35 l=6 ad=10.15 as=10.15 pd=70.58 ps=70.58
XMP4 NGD PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=35 l=6 ad=10.15 as=10.15 pd=70.58 ps=70.58
XMS1 X VCM VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS2 X NG VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMS3 PG X VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPN VBN PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=105 l=6 ad=30.45 as=30.45 pd=210.58 ps=210.58
XMNB VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNP VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=21.333 l=8 ad=6.19 as=6.19 pd=43.25 ps=43.25
XMPB VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=70 l=6 ad=20.3 as=20.3 pd=140.58 ps=140.58
XMPA VCM PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=35 l=6 ad=10.15 as=10.15 pd=70.58 ps=70.58
XXA  VCM GAX VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRA1 VCM GA VSS sky130_fd_pr__res_high_po w=0.35 l=420
XRA2 GA VSS VSS sky130_fd_pr__res_high_po w=0.35 l=750
XCFA GA VCM sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XMNE PW VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5.333 l=8 ad=1.547 as=1.547 pd=11.246 ps=11.246
XMPE PW PW VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMPC VBC PW VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
XXB  VBC GBX VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRC1 VBC GB VSS sky130_fd_pr__res_high_po w=0.35 l=877
XRC2 GB VSS VSS sky130_fd_pr__res_high_po w=0.35 l=750
XCF  GB VBC sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends forcel_bias_open

.control
set num_threads=1
set numdgt=5
option noinit
* ---- the copy against the cell: operating point
op
* node pairs: the cell's, the copy's
set nc = ( vbn vbc vbp vcm xb.ng xb.ng xb.pg xb.x xb.sr0 xb.ga xb.gb xb.pw )
set no = ( ovbn ovbc ovbp ovcm ong ongd xo.pg xo.x xo.sr0 oga ogb xo.pw )
let dmax = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12
  let d = abs(v($nc[$k]) - v($no[$k]))
  if d > dmax
    let dmax = d
  end
end
echo "the copy's worst operating-point difference: $&dmax V"
let iu_ua = 1e6*abs(@m.xb.xmn2.msky130_fd_pr__nfet_01v8[id])
let vcm_v = v(vcm)
let vbc_v = v(vbc)
print iu_ua vcm_v vbc_v
if dmax > 1e-5
  echo "forcel_bias_open does not match forcel_bias: no figure"
  quit
end
* ---- the copy against the cell: response of every node to the supply
alter vdd ac = 1
ac dec 10 1 1g
alter vdd ac = 0
let rmax = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12
  let d = vecmax(mag(v($nc[$k]) - v($no[$k])))/vecmax(mag(v($nc[$k])))
  if d > rmax
    let rmax = d
  end
end
echo "the copy's worst supply-response difference: $&rmax of the node's largest"
if rmax > 1e-4
  echo "forcel_bias_open does not match forcel_bias: no figure"
  quit
end
* ---- loop gain at each break
set lps = ( vcm vbc core )
set drvs = ( oga ogb ongd )
set dvns = ( ogax ogbx ong )
foreach k 1 2 3
  set lp = $lps[$k]
  set drv = $drvs[$k]
  set dvn = $dvns[$k]
  * voltage injection
  alter vz_$lp ac = 1
  alter iz_$lp ac = 0
  ac dec 20 1 1g
  set pv = $curplot
  * current injection
  alter vz_$lp ac = 0
  alter iz_$lp ac = 1
  ac dec 20 1 1g
  alter iz_$lp ac = 0
  let tv = -{$pv}.v($drv)/{$pv}.v($dvn)
  let ti = (1 - i(vz_$lp))/i(vz_$lp)
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let fr = real(frequency)
  * every crossing of |T| = 1
  let np = length(tdb)
  let ta = tdb[0,np-2]
  let tb = tdb[1,np-1]
  let pa = tph[0,np-2]
  let pb = tph[1,np-1]
  let fa = fr[0,np-2]
  let fb = fr[1,np-1]
  let xc = (ta*tb le 0) and (ta ne tb)
  let ncr = vecmax(xc)
  let wa = ta/(ta - tb + (1 - xc))
  let pmc = 180 + pa + (pb - pa)*wa
  let pm_deg = 0
  let ugf_mhz = 0
  if ncr > 0
    let pm_deg = vecmin(pmc*xc + 1e4*(1 - xc))
    let fx = fa*exp(ln(fb/fa)*wa)
    let ugf_mhz = vecmin(fx*xc + 1e12*(1 - xc))/1e6
  end
  if abs(tph[0]) > 90
    echo "loop $lp: T not positive at 1 Hz"
    let pm_deg = 0
  end
  let loop_db = tdb[0]
  let peak_db = vecmax(tdb)
  echo "{$lp}_loop_phase_margin_deg = $&pm_deg"
  echo "{$lp}_loop_ugf_mhz = $&ugf_mhz"
  echo "{$lp}_loop_dc_db = $&loop_db"
  echo "{$lp}_loop_peak_db = $&peak_db"
end
.endc
.end
