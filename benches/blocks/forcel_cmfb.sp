forcel_cmfb block bench: CM error, CM loop gain and phase per node and mode, CM and DM kicks
* The three node pairs of the I path, each with its own forcel_cmfb, at once:
*   node 1: four forcel_gm and one forcel_gmx outputs (steered 15.5 um of the
*           loads' W=0.5 L=1.25 slices a side), one forcel_gm wired as the
*           node's -G termination (inputs from the node, crossed), as in the
*           filter, so that a differential kick has its restoring conductance;
*   node 2: two forcel_gm and two forcel_gmx (the two poles in parallel, 13 um
*           steered a side) on twice the bank, the heaviest loop; it has no
*           conductance of its own to restore a differential charge (in the
*           filter V1 and V3 do), so it takes the CM kick only;
*   node 3: two forcel_gm (one the termination) and one forcel_gmx (9.5 um
*           steered a side), the lightest loop.
* The cells' other inputs sit at VCM. The bank is an ideal capacitor a side, one
* value per mode (15.94, 11.16, 5.58 pF; node 2 twice that); node 3's next stage,
* trim and wiring (about 0.15 pF a side in the filter) are left out, which makes
* its loop slightly faster than in the filter.
* Bias: the real forcel_bias makes VBN, VBC, VBP and VCM, as in the filter.
* Loop gain: Middlebrook's general method (Tian's two runs) at the break between
* the CMFB's output VCMFB (its master diode, where both of its paths meet) and
* the loads' gate line: a series voltage injection, then a shunt current
* injection, T = (Tv*Ti - 1)/(Tv + Ti + 2); exact with the master and the gate
* line both loading the break, and every path of the loop passes the break.
* cm_phmin_deg is the lowest phase of T below its unity-gain frequency: above
* -180 degrees the loop is not conditionally stable (the CMFB's integrating
* path gives T two poles and a zero below the crossover).
* Kicks: a 10 ns current pulse of charge C*dV into each side; CM: +50 mV on
* both sides, DM: +/-100 mV. Figure: the largest per-side deviation from the
* operating point over 2.0 to 2.5 us after the kick, against its peak, in dB.
.param cn=15.94p
.param dvc=0.05 dvd=0.1 tk=10n
vdd vdd 0 {vdd}
xb vbn vbc vbp vcm vdd 0 forcel_bias
* a lone copy of the bias string fed a known current: I_U = V(xb.sr0) / R of this run,
* so the CMFB's quiescent current is judged against the bias, not a fixed window (FC1)
.include benches/bias_string.sp
ilu 0 rlu 4.1667u
xlu rlu 0 bias_string_copy

* kick currents: CM at 0.2 us, DM at 3.2 us; c the node's capacitance a side
.func kcm(c) {c*dvc/tk}
.func kdm(c) {c*dvd/tk}

* ---- node 1 ----
x11 n1n n1p n1p n1n vbn vbc vbp g1 vdd 0 forcel_gm
x12 vcm vcm n1p n1n vbn vbc vbp g1 vdd 0 forcel_gm
x13 vcm vcm n1p n1n vbn vbc vbp g1 vdd 0 forcel_gm
x14 vcm vcm n1p n1n vbn vbc vbp g1 vdd 0 forcel_gm
x15 vcm vcm n1p n1n vbn vbc vbp g1 vdd 0 forcel_gmx
c1p n1p 0 {cn}
c1n n1n 0 {cn}
ik1p 0 n1p pwl(0 0 0.2u 0 {0.2u+1p} {kcm(cn)} {0.2u+tk} {kcm(cn)} {0.2u+tk+1p} 0
+ 3.2u 0 {3.2u+1p} {kdm(cn)} {3.2u+tk} {kdm(cn)} {3.2u+tk+1p} 0)
ik1n 0 n1n pwl(0 0 0.2u 0 {0.2u+1p} {kcm(cn)} {0.2u+tk} {kcm(cn)} {0.2u+tk+1p} 0
+ 3.2u 0 {3.2u+1p} {-kdm(cn)} {3.2u+tk} {-kdm(cn)} {3.2u+tk+1p} 0)
* the CMFB on its own supply ammeter; f1 its output, g1 the loads' gate line
vq1 vdd vdd1 0
xc1 n1p n1n vcm f1 vbn vdd1 0 forcel_cmfb
vz1 f1 g1 dc 0 ac 0
iz1 0 f1 dc 0 ac 0

* ---- node 2 ----
x21 vcm vcm n2p n2n vbn vbc vbp g2 vdd 0 forcel_gm
x22 vcm vcm n2p n2n vbn vbc vbp g2 vdd 0 forcel_gm
x23 vcm vcm n2p n2n vbn vbc vbp g2 vdd 0 forcel_gmx
x24 vcm vcm n2p n2n vbn vbc vbp g2 vdd 0 forcel_gmx
c2p n2p 0 {2*cn}
c2n n2n 0 {2*cn}
ik2p 0 n2p pwl(0 0 0.2u 0 {0.2u+1p} {kcm(2*cn)} {0.2u+tk} {kcm(2*cn)} {0.2u+tk+1p} 0)
ik2n 0 n2n pwl(0 0 0.2u 0 {0.2u+1p} {kcm(2*cn)} {0.2u+tk} {kcm(2*cn)} {0.2u+tk+1p} 0)
xc2 n2p n2n vcm f2 vbn vdd 0 forcel_cmfb
vz2 f2 g2 dc 0 ac 0
iz2 0 f2 dc 0 ac 0

* ---- node 3 ----
x31 n3n n3p n3p n3n vbn vbc vbp g3 vdd 0 forcel_gm
x32 vcm vcm n3p n3n vbn vbc vbp g3 vdd 0 forcel_gm
x33 vcm vcm n3p n3n vbn vbc vbp g3 vdd 0 forcel_gmx
c3p n3p 0 {cn}
c3n n3n 0 {cn}
ik3p 0 n3p pwl(0 0 0.2u 0 {0.2u+1p} {kcm(cn)} {0.2u+tk} {kcm(cn)} {0.2u+tk+1p} 0
+ 3.2u 0 {3.2u+1p} {kdm(cn)} {3.2u+tk} {kdm(cn)} {3.2u+tk+1p} 0)
ik3n 0 n3n pwl(0 0 0.2u 0 {0.2u+1p} {kcm(cn)} {0.2u+tk} {kcm(cn)} {0.2u+tk+1p} 0
+ 3.2u 0 {3.2u+1p} {-kdm(cn)} {3.2u+tk} {-kdm(cn)} {3.2u+tk+1p} 0)
xc3 n3p n3n vcm f3 vbn vdd 0 forcel_cmfb
vz3 f3 g3 dc 0 ac 0
iz3 0 f3 dc 0 ac 0

.control
set num_threads=1
set numdgt=5
option noinit
save v(xb.sr0) v(rlu) v(n1p) v(n1n) v(n2p) v(n2n) v(n3p) v(n3n) v(vcm) v(f1) v(g1) v(f2) v(g2) v(f3) v(g3) i(vq1) i(vz1) i(vz2) i(vz3)

* ---- operating point: the check before any figure ----
op
let cm_err_mv = 1000*((v(n1p) + v(n1n))/2 - v(vcm))
let cm2_err_mv = 1000*((v(n2p) + v(n2n))/2 - v(vcm))
let cm3_err_mv = 1000*((v(n3p) + v(n3n))/2 - v(vcm))
let cmfb_iq_ua = 1e6*i(vq1)
let iu_ua = 1e6*v(xb.sr0)/(v(rlu)/4.1667u)
* the loop's design current is 17.8 uA at I_U = 4.1667 uA (4.27 I_U): +/-25%
let cmfb_iq_over_iu = cmfb_iq_ua/iu_ua
let ok = (abs(cm_err_mv) lt 20) and (abs(cm2_err_mv) lt 20) and (abs(cm3_err_mv) lt 20)
let ok = ok and (cmfb_iq_over_iu gt 3.2) and (cmfb_iq_over_iu lt 5.34)
print cm_err_mv cm2_err_mv cm3_err_mv cmfb_iq_ua cmfb_iq_over_iu
if ok = 0
  echo "operating point wrong: no loop figures"
  quit
end

* ---- per mode: loop gain at each node (two injections each), then the kicks ----
set md = 1
foreach cv 15.94p 11.16p 5.58p
  alterparam cn = $cv
  reset
  echo "* mode $md: $cv a side (node 2 twice that)"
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
    meas ac ugf when tdb=0 fall=1 > /dev/null
    meas ac phu find tph when tdb=0 fall=1 > /dev/null
    meas ac phmin min tph from=10 to=ugf > /dev/null
    let loop_db = tdb[0]
    let ugf_mhz = ugf/1e6
    let pm_deg = 180 + phu
    let phmin_deg = phmin
    if $nd = 1
      set sfx = ""
    else
      set sfx = "_node$nd"
    end
    echo "cm_loop_db{$sfx}_mode$md = $&loop_db"
    echo "cm_ugf_mhz{$sfx}_mode$md = $&ugf_mhz"
    echo "cm_pm_deg{$sfx}_mode$md = $&pm_deg"
    echo "cm_phmin_deg{$sfx}_mode$md = $&phmin_deg"
  end
  * kicks, all three nodes at once (separate loops on ideal references)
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
  let mdn = $md + 1
  set md = "$&mdn"
end
.endc
.end
