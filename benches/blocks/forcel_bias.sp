* forcel_bias block bench: working state, DC sweeps, ramps (see doc/design.md, Benches)
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vib vdd vddb 0
xb vbn vbc vbp vcm vddb 0 forcel_bias
* ---- lone bias string
ilu 0 lu0 4.1667u
.include benches/bias_string.sp
xlu lu0 0 bias_string_copy
* ---- drain probes, ramp with VDD
btd tdrn 0 v=0.40*v(vdd)/{vdd}
bld ldrn 0 v=0.60*v(vdd)
* ---- two real cells at the swing's corner
bip inp 0 v=max(v(vcm)+0.1, 0)
bin inn 0 v=max(v(vcm)-0.1, 0)
bop outp 0 v=max(v(vcm)+0.1, 0)
bon outn 0 v=max(v(vcm)-0.1, 0)
bcf vcmfb 0 i=5u*max(0, min(1, (v(vdd)-1.2)/0.4))
xrf vcmfb vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xg inp inn outp outn vbn vbc vbp vcmfb vdd 0 forcel_gm
xgx inp inn outp outn vbn vbc vbp vcmfb vdd 0 forcel_gmx
* ---- VBN: the other tails
xt1 tdrn vbn 0 0 sky130_fd_pr__nfet_01v8 w=32 l=8 m=30 ad=9.28 as=9.28 pd=64.58 ps=64.58
xt2 tdrn vbn 0 0 sky130_fd_pr__nfet_01v8 w=37.333 l=8 m=14 ad=10.83 as=10.83 pd=75.25 ps=75.25
xt3 tdrn vbn 0 0 sky130_fd_pr__nfet_01v8 w=12.8 l=8 m=12 ad=3.71 as=3.71 pd=26.18 ps=26.18
* ---- VBP: the other fixed loads
xl1 ldrn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=84 l=6 m=30 ad=24.36 as=24.36 pd=168.58 ps=168.58
xl2 ldrn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=98 l=6 m=14 ad=28.42 as=28.42 pd=196.58 ps=196.58
* ---- VBC: the other cascode gates
xc1 0 vbc 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 m=30 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc2 0 vbc 0 0 sky130_fd_pr__nfet_01v8 w=14 l=0.15 m=14 ad=4.06 as=4.06 pd=28.58 ps=28.58
* ---- VCM: the six CMFB's reference gates only
xr1 0 vcm 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
xr2 0 vcm 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
.control
set num_threads=1
* ================= working state =================
op
let rstr = v(lu0)/4.1667e-6
let iu_op = v(xb.sr0)/rstr
let ib_op = i(vib)
let it_op = -i(btd)
let il_op = i(bld)
let ov_op = v(vdd)-v(vbp)
let dv_op = v(vbc)-v(vcm)
let vbn_op = v(vbn)
let vcm_op = v(vcm)
let vbc_op = v(vbc)
* start-up branch current
let isu_op = abs(@m.xb.xms1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xb.xms3.msky130_fd_pr__nfet_01v8[id])
let rb_op = ib_op/iu_op
* operating-point check
let bad = 0
if iu_op < 2e-6
  echo "operating point wrong: I_U = $&iu_op A (dead or half-started bias)"
  let bad = 1
end
if iu_op > 9e-6
  echo "operating point wrong: I_U = $&iu_op A"
  let bad = 1
end
if abs(rb_op/12.1 - 1) > 0.05
  echo "operating point wrong: bias current over I_U = $&rb_op (design 12.1 +/- 5%)"
  let bad = 1
end
if isu_op > 0.05*iu_op
  echo "operating point wrong: start-up branch still draws $&isu_op A"
  let bad = 1
end
if abs(vbn_op - 0.77) > 0.1
  echo "operating point wrong: VBN = $&vbn_op V"
  let bad = 1
end
if abs(ov_op - 0.72) > 0.2
  echo "operating point wrong: VDD - VBP = $&ov_op V"
  let bad = 1
end
if abs(vcm_op - 1.06) > 0.12
  echo "operating point wrong: VCM = $&vcm_op V"
  let bad = 1
end
if abs(dv_op - 0.4) > 0.1
  echo "operating point wrong: VBC - VCM = $&dv_op V"
  let bad = 1
end
if bad > 0
  echo "no figure printed"
  quit
end
let p_iu = iu_op*1e6
let p_ib = ib_op*1e6
let p_isu = isu_op*1e9
let p_rt = it_op/iu_op
let p_rl = il_op/iu_op
echo "iu_ua = $&p_iu"
echo "ibias_ua = $&p_ib"
echo "ibias_over_iu = $&rb_op"
echo "startup_residual_na = $&p_isu"
echo "vbn_v = $&vbn_op"
echo "vdd_minus_vbp_v = $&ov_op"
echo "vcm_v = $&vcm_op"
echo "vbc_v = $&vbc_op"
echo "vbc_minus_vcm_v = $&dv_op"
echo "tail_line_over_iu = $&p_rt"
echo "load_line_over_iu = $&p_rl"
* headroom with the swing, worse cell
let h1 = min(v(xg.d1)-v(xg.s1)-@m.xg.xm1.msky130_fd_pr__nfet_01v8[vdsat], v(xgx.d1)-v(xgx.s1)-@m.xgx.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let h2 = min(v(outn)-v(xg.d1)-@m.xg.xm5.msky130_fd_pr__nfet_01v8[vdsat], v(outn)-v(xgx.d1)-@m.xgx.xm5.msky130_fd_pr__nfet_01v8[vdsat])
let h3 = min(v(xg.s2)-@m.xg.xm4.msky130_fd_pr__nfet_01v8[vdsat], v(xgx.s2)-@m.xgx.xm4.msky130_fd_pr__nfet_01v8[vdsat])
let h4 = min(v(vdd)-v(outp)-@m.xg.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat], v(vdd)-v(outp)-@m.xgx.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "headroom_input_v = $&h1"
echo "headroom_cascode_v = $&h2"
echo "headroom_tail_v = $&h3"
echo "headroom_load_v = $&h4"
set vfin = "$&v(vdd)"
set rs = "$&rstr"
set iu0 = "$&iu_op"
set it0 = "$&it_op"
set il0 = "$&il_op"
set vcm0 = "$&vcm_op"
set vbc0 = "$&vbc_op"
set ov0 = "$&ov_op"
let iuth = iu_op*0.9
set iuth = "$&iuth"
* ================= DC sweeps of VDD, up then down =================
dc vdd 0 1.98 0.01
let iuu = v(xb.sr0)/$rs
let vv = v(vdd)
* turn-on: I_U above 90%
let von = vecmax(vv*(iuu lt $iuth)) + 0.01
dc vdd 1.98 0 -0.01
let iud = v(xb.sr0)/$rs
let up = dc1.iuu
let hyst = 0
let lo = 10
let hi = 0
let atv = 1
let npts = length(up)
let k = 0
while k < npts
  let vk = dc1.vv[k]
  if vk > 1.6195
    let j = npts - 1 - k
    let h = abs(up[k] - iud[j])/$iu0
    if h > hyst
      let hyst = h
    end
    let r = up[k]/$iu0
    if r < lo
      let lo = r
    end
    if r > hi
      let hi = r
    end
    if abs(vk - $vfin) < 0.005
      let atv = r
    end
  end
  let k = k + 1
end
let p_von = dc1.von
let p_hyst = hyst*100
let p_lo = (lo - 1)*100
let p_hi = (hi - 1)*100
let p_at = (atv - 1)*100
echo "dc_turn_on_v = $&p_von"
echo "dc_hysteresis_pct = $&p_hyst"
echo "dc_iu_at_vdd_dev_pct = $&p_at"
echo "dc_iu_min_pct = $&p_lo"
echo "dc_iu_max_pct = $&p_hi"
* ================= ramps from every node at 0 V =================
foreach tr 1e-6 10e-6 100e-6 1e-3
  if $tr < 5e-6
    set tag = "1us"
  else
    if $tr < 5e-5
      set tag = "10us"
    else
      if $tr < 5e-4
        set tag = "100us"
      else
        set tag = "1ms"
      end
    end
  end
  alter @vdd[pwl] = [ 0 0 $tr $vfin ]
  let tstop = $tr*1.2 + 60e-6
  let tmax = $tr/50
  if tmax > 2e-6
    let tmax = 2e-6
  end
  tran $&tmax $&tstop 0 $&tmax uic
  let iu = v(xb.sr0)/$rs
  let it = -i(btd)
  let il = i(bld)
  let ib = i(vib)
  let ov = v(vdd)-v(vbp)
  let ibpk = vecmax(ib)
  let itpk = vecmax(it)
  let ilpk = vecmax(il)
  let ovpk = vecmax(ov)
  let eu = abs(iu/$iu0 - 1) - 0.01
  let et = abs(it/$it0 - 1) - 0.01
  let el = abs(il/$il0 - 1) - 0.01
  let ec = abs(v(vcm) - $vcm0) - 0.005
  let eb = abs(v(vbc) - $vbc0) - 0.005
* last instant outside the band
  let tu = vecmax(time*(eu gt 0))
  let tt = vecmax(time*(et gt 0))
  let tl = vecmax(time*(el gt 0))
  let tc = vecmax(time*(ec gt 0))
  let tb = vecmax(time*(eb gt 0))
  let n = length(eu) - 1
  let endok = (eu[n] lt 0)*(et[n] lt 0)*(el[n] lt 0)*(ec[n] lt 0)*(eb[n] lt 0)
  if endok > 0
    let ts = max(tu, tt)
    let ts = max(ts, tl)
    let ts = max(ts, tc)
    let ts = max(ts, tb)
    let p_ts = ts*1e6
    let p_tu = tu*1e6
    let p_ib = ibpk*1e6
    let p_rt = itpk/$it0
    let p_rl = ilpk/$il0
    let p_ov = (ovpk - $ov0)*1000
    echo "settle_us_$tag = $&p_ts"
    echo "iu_settle_us_$tag = $&p_tu"
    echo "ibias_peak_ua_$tag = $&p_ib"
    echo "tail_line_peak_ratio_$tag = $&p_rt"
    echo "load_line_peak_ratio_$tag = $&p_rl"
    echo "vbp_below_working_mv_$tag = $&p_ov"
  else
    echo "ramp $tag: the bias did not reach its working state by the end of the run; no figure"
  end
end
.endc
.end
