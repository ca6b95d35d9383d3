forcel_cmfb block bench: CM phase margin per node, mode and trim code, CM error, CM and DM kicks
* mode-1 node capacitance a side
.param cn=15.94p
* mode enables and trim code
.param eb=1 ec=1 code=29
* kick sizes and width
.param dvc=0.05 dvd=0.1 tk=10n
vdd vdd 0 {vdd}
xb vbn vbc vbp vcm vdd 0 forcel_bias
* lone bias string: I_U of this run
.include benches/bias_string.sp
ilu 0 rlu 4.1667u
xlu rlu 0 bias_string_copy

* ---- bank drive: ideal levels for the mode and the code
.func tbit(d) {floor(code/d) - 2*floor(code/(2*d))}
* one trim bit, d = 2^k
.subckt trim_bit ta tab tb tbb tc tcb d=1
vta ta 0 {vdd*tbit(d)}
vtab tab 0 {vdd*(1 - tbit(d))}
vtb tb 0 {vdd*tbit(d)*eb}
vtbb tbb 0 {vdd*(1 - tbit(d)*eb)}
vtc tc 0 {vdd*tbit(d)*ec}
vtcb tcb 0 {vdd*(1 - tbit(d)*ec)}
.ends trim_bit
veb en_b 0 {vdd*eb}
vebb en_bb 0 {vdd*(1 - eb)}
vec en_c 0 {vdd*ec}
vecb en_cb 0 {vdd*(1 - ec)}
xt0 ta0 tab0 tb0 tbb0 tc0 tcb0 trim_bit d=1
xt1 ta1 tab1 tb1 tbb1 tc1 tcb1 trim_bit d=2
xt2 ta2 tab2 tb2 tbb2 tc2 tcb2 trim_bit d=4
xt3 ta3 tab3 tb3 tbb3 tc3 tcb3 trim_bit d=8
xt4 ta4 tab4 tb4 tbb4 tc4 tcb4 trim_bit d=16
xt5 ta5 tab5 tb5 tbb5 tc5 tcb5 trim_bit d=32

* kick currents: CM at 0.2 us, DM at 3.2 us
.func kcm(c) {c*dvc/tk}
.func kdm(c) {c*dvd/tk}

* ---- node 1 ----
x11 n1n n1p n1p n1n vbn vbc vbp g1 vdd 0 forcel_gm
x12 vcm vcm n1p n1n vbn vbc vbp g1 vdd 0 forcel_gm
x13 vcm vcm n1p n1n vbn vbc vbp g1 vdd 0 forcel_gm
x14 vcm vcm n1p n1n vbn vbc vbp g1 vdd 0 forcel_gm
x15 vcm vcm n1p n1n vbn vbc vbp g1 vdd 0 forcel_gmx
xk1 n1p n1n en_b en_bb en_c en_cb
+ ta0 ta1 ta2 ta3 ta4 ta5 tab0 tab1 tab2 tab3 tab4 tab5
+ tb0 tb1 tb2 tb3 tb4 tb5 tbb0 tbb1 tbb2 tbb3 tbb4 tbb5
+ tc0 tc1 tc2 tc3 tc4 tc5 tcb0 tcb1 tcb2 tcb3 tcb4 tcb5 vdd 0 forcel_bank
ik1p 0 n1p pwl(0 0 0.2u 0 {0.2u+1p} {kcm(cn)} {0.2u+tk} {kcm(cn)} {0.2u+tk+1p} 0
+ 3.2u 0 {3.2u+1p} {kdm(cn)} {3.2u+tk} {kdm(cn)} {3.2u+tk+1p} 0)
ik1n 0 n1n pwl(0 0 0.2u 0 {0.2u+1p} {kcm(cn)} {0.2u+tk} {kcm(cn)} {0.2u+tk+1p} 0
+ 3.2u 0 {3.2u+1p} {-kdm(cn)} {3.2u+tk} {-kdm(cn)} {3.2u+tk+1p} 0)
* CMFB on its own ammeter; break f1 | g1
vq1 vdd vdd1 0
xc1 n1p n1n vcm f1 vbn vdd1 0 forcel_cmfb
vz1 f1 g1 dc 0 ac 0
iz1 0 f1 dc 0 ac 0

* ---- node 2 ----
x21 vcm vcm n2p n2n vbn vbc vbp g2 vdd 0 forcel_gm
x22 vcm vcm n2p n2n vbn vbc vbp g2 vdd 0 forcel_gm
x23 vcm vcm n2p n2n vbn vbc vbp g2 vdd 0 forcel_gmx
x24 vcm vcm n2p n2n vbn vbc vbp g2 vdd 0 forcel_gmx
xk2a n2p n2n en_b en_bb en_c en_cb
+ ta0 ta1 ta2 ta3 ta4 ta5 tab0 tab1 tab2 tab3 tab4 tab5
+ tb0 tb1 tb2 tb3 tb4 tb5 tbb0 tbb1 tbb2 tbb3 tbb4 tbb5
+ tc0 tc1 tc2 tc3 tc4 tc5 tcb0 tcb1 tcb2 tcb3 tcb4 tcb5 vdd 0 forcel_bank
xk2b n2p n2n en_b en_bb en_c en_cb
+ ta0 ta1 ta2 ta3 ta4 ta5 tab0 tab1 tab2 tab3 tab4 tab5
+ tb0 tb1 tb2 tb3 tb4 tb5 tbb0 tbb1 tbb2 tbb3 tbb4 tbb5
+ tc0 tc1 tc2 tc3 tc4 tc5 tcb0 tcb1 tcb2 tcb3 tcb4 tcb5 vdd 0 forcel_bank
ik2p 0 n2p pwl(0 0 0.2u 0 {0.2u+1p} {kcm(2*cn)} {0.2u+tk} {kcm(2*cn)} {0.2u+tk+1p} 0)
ik2n 0 n2n pwl(0 0 0.2u 0 {0.2u+1p} {kcm(2*cn)} {0.2u+tk} {kcm(2*cn)} {0.2u+tk+1p} 0)
xc2 n2p n2n vcm f2 vbn vdd 0 forcel_cmfb
vz2 f2 g2 dc 0 ac 0
iz2 0 f2 dc 0 ac 0

* ---- node 3 ----
x31 n3n n3p n3p n3n vbn vbc vbp g3 vdd 0 forcel_gm
x32 vcm vcm n3p n3n vbn vbc vbp g3 vdd 0 forcel_gm
x33 vcm vcm n3p n3n vbn vbc vbp g3 vdd 0 forcel_gmx
xk3 n3p n3n en_b en_bb en_c en_cb
+ ta0 ta1 ta2 ta3 ta4 ta5 tab0 tab1 tab2 tab3 tab4 tab5
+ tb0 tb1 tb2 tb3 tb4 tb5 tbb0 tbb1 tbb2 tbb3 tbb4 tbb5
+ tc0 tc1 tc2 tc3 tc4 tc5 tcb0 tcb1 tcb2 tcb3 tcb4 tcb5 vdd 0 forcel_bank
ik3p 0 n3p pwl(0 0 0.2u 0 {0.2u+1p} {kcm(cn)} {0.2u+tk} {kcm(cn)} {0.2u+tk+1p} 0
+ 3.2u 0 {3.2u+1p} {kdm(cn)} {3.2u+tk} {kdm(cn)} {3.2u+tk+1p} 0)
ik3n 0 n3n pwl(0 0 0.2u 0 {0.2u+1p} {kcm(cn)} {0.2u+tk} {kcm(cn)} {0.2u+tk+1p} 0
+ 3.2u 0 {3.2u+1p} {-kdm(cn)} {3.2u+tk} {-kdm(cn)} {3.2u+tk+1p} 0)
xc3 n3p n3n vcm f3 vbn vdd 0 forcel_cmfb
vz3 f3 g3 dc 0 ac 0
iz3 0 f3 dc 0 ac 0

* every node 1 TOhm to ground: the open bottom plates
.options rshunt=1e12
.control
set num_threads=1
set numdgt=5
option noinit
save v(xb.sr0) v(rlu) v(n1p) v(n1n) v(n2p) v(n2n) v(n3p) v(n3n) v(vcm) v(f1) v(g1) v(f2) v(g2) v(f3) v(g3) i(vq1) i(vz1) i(vz2) i(vz3)

* ---- operating-point check ----
op
let cm_err_mv = 1000*((v(n1p) + v(n1n))/2 - v(vcm))
let cm2_err_mv = 1000*((v(n2p) + v(n2n))/2 - v(vcm))
let cm3_err_mv = 1000*((v(n3p) + v(n3n))/2 - v(vcm))
let cmfb_iq_ua = 1e6*i(vq1)
let iu_ua = 1e6*v(xb.sr0)/(v(rlu)/4.1667u)
* design 4.27 I_U, +/-25%
let cmfb_iq_over_iu = cmfb_iq_ua/iu_ua
let ok = (abs(cm_err_mv) lt 20) and (abs(cm2_err_mv) lt 20) and (abs(cm3_err_mv) lt 20)
let ok = ok and (cmfb_iq_over_iu gt 3.2) and (cmfb_iq_over_iu lt 5.34)
print cm_err_mv cm2_err_mv cm3_err_mv cmfb_iq_ua cmfb_iq_over_iu
if ok = 0
  echo "operating point wrong: no loop figures"
  quit
end

* ---- loop gain per mode and code
set md = 1
foreach cv 15.94p 11.16p 5.58p
  if $md = 1
    set ebv = 1
    set ecv = 1
  end
  if $md = 2
    set ebv = 1
    set ecv = 0
  end
  if $md = 3
    set ebv = 0
    set ecv = 0
  end
  foreach cd 29 0 63
    alterparam cn = $cv
    alterparam eb = $ebv
    alterparam ec = $ecv
    alterparam code = $cd
    reset
    echo "* mode $md, trim code $cd"
    foreach nd 1 2 3
      * voltage injection
      alter vz$nd ac = 1
      alter iz$nd ac = 0
      ac dec 20 10 1g
      set pv = $curplot
      * current injection
      alter vz$nd ac = 0
      alter iz$nd ac = 1
      ac dec 20 10 1g
      alter iz$nd ac = 0
      let tv = -{$pv}.v(f$nd)/{$pv}.v(g$nd)
      let ti = (1 - i(vz$nd))/i(vz$nd)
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
        * unity-gain frequency, first crossing
        let fx = fa*exp(ln(fb/fa)*wa)
        let ugf_mhz = vecmin(fx*xc + 1e12*(1 - xc))/1e6
      end
      * negative feedback at low frequency
      if abs(tph[0]) > 90
        echo "node $nd mode $md code $cd: T not positive at 10 Hz"
        let pm_deg = 0
      end
      let below = fr le ugf_mhz*1e6
      let phmin_deg = vecmin(tph*below + 1e4*(1 - below))
      let loop_db = tdb[0]
      set tag = "node{$nd}_mode{$md}_code$cd"
      echo "cm_phase_margin_deg = $&pm_deg"
      echo "cm_pm_deg_$tag = $&pm_deg"
      echo "cm_ugf_mhz_$tag = $&ugf_mhz"
      echo "cm_phmin_deg_$tag = $&phmin_deg"
      if $cd = 29
        echo "cm_loop_db_$tag = $&loop_db"
      end
    end
    if $cd = 29
      * kicks, all three nodes at once
      option reltol=1e-5
      tran 1n 5.7u 0 2n
      foreach nd 1 2 3
        meas tran p0 find v(n{$nd}p) at=0.15u > /dev/null
        meas tran n0 find v(n{$nd}n) at=0.15u > /dev/null
        let ap = abs(v(n{$nd}p) - p0)
        let an = abs(v(n{$nd}n) - n0)
        let dev = (ap + an + abs(ap - an))/2
        meas tran pkc max dev from=0.2u to=1.2u > /dev/null
        meas tran rsc max dev from=2.2u to=2.7u > /dev/null
        let kick_cm = 20*log10(rsc/pkc)
        if $nd = 1
          set sfx = ""
        else
          set sfx = "_node$nd"
        end
        echo "kick_cm_db_2us{$sfx}_mode$md = $&kick_cm"
        if $nd <> 2
          meas tran pkd max dev from=3.2u to=4.2u > /dev/null
          meas tran rsd max dev from=5.2u to=5.7u > /dev/null
          let kick_dm = 20*log10(rsd/pkd)
          echo "kick_dm_db_2us{$sfx}_mode$md = $&kick_dm"
        end
      end
      option reltol=1e-3
    end
  end
  let mdn = $md + 1
  set md = "$&mdn"
end
.endc
.end
