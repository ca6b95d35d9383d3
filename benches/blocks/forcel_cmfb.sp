forcel_cmfb block bench: CM error, CM loop gain and phase per mode, CM and DM kicks
* Node 1, the heaviest loop: four forcel_gm and one forcel_gmx outputs on the
* node pair (steered 25.8 uA a side). One forcel_gm is wired as the node's -G
* termination (inputs from the node, crossed), as in the filter, so that a
* differential kick has its restoring conductance; the other cells' inputs sit
* at VCM. The bank is an ideal capacitor per side, one value per mode.
* Node 3 (two forcel_gm, one forcel_gmx, termination likewise) is checked in
* mode 3, its lightest state, for loop gain and phase.
* Stand-in bias (as in forcel_gm.sp): ideal I_U into the reference diodes that
* forcel_bias holds; VCM from an input-slice replica; VBC = VCM + 0.3 V.
* Loop gain: Middlebrook's general method (Tian's two runs) at the break between
* the CMFB's output VCMFB (the master diode) and the loads' gate line: a series
* voltage injection, then a shunt current injection, T = (Tv*Ti - 1)/(Tv + Ti + 2);
* exact with the master and the gate line both loading the break.
* Kicks: a 10 ns current pulse of charge C*dV into each side; CM: +50 mV on
* both sides, DM: +/-100 mV. Figure: the largest per-side deviation from the
* operating point over 2.0 to 2.5 us after the kick, against its peak, in dB.
.param iu=4.1667u vtail=0.40 cn=15.94p cn3=5.58p
.param dvc=0.05 dvd=0.1 tk=10n
vdd vdd 0 {vdd}
iun vdd vbn {iu}
xrn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=5.3333 l=8
iup vbp 0 {iu}
xrp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=17.5 l=6
icm vdd vcm {iu}
xrc vcm vcm vts 0 sky130_fd_pr__nfet_01v8 w=8 l=0.25
vts vts 0 {vtail}
bvbc vbc 0 v=v(vcm)+0.3

* ---- node 1 ----
x1 n1n n1p n1p n1n vbn vbc vbp g1 vdd 0 forcel_gm
x2 vcm vcm n1p n1n vbn vbc vbp g1 vdd 0 forcel_gm
x3 vcm vcm n1p n1n vbn vbc vbp g1 vdd 0 forcel_gm
x4 vcm vcm n1p n1n vbn vbc vbp g1 vdd 0 forcel_gm
x5 vcm vcm n1p n1n vbn vbc vbp g1 vdd 0 forcel_gmx
c1p n1p 0 {cn}
c1n n1n 0 {cn}
* kicks: CM at 0.2 us, DM at 3.2 us
ikp 0 n1p pwl(0 0 0.2u 0 {0.2u+1p} {cn*dvc/tk} {0.2u+tk} {cn*dvc/tk} {0.2u+tk+1p} 0
+ 3.2u 0 {3.2u+1p} {cn*dvd/tk} {3.2u+tk} {cn*dvd/tk} {3.2u+tk+1p} 0)
ikn 0 n1n pwl(0 0 0.2u 0 {0.2u+1p} {cn*dvc/tk} {0.2u+tk} {cn*dvc/tk} {0.2u+tk+1p} 0
+ 3.2u 0 {3.2u+1p} {-cn*dvd/tk} {3.2u+tk} {-cn*dvd/tk} {3.2u+tk+1p} 0)
* the CMFB on its own supply ammeter; f1 its output, g1 the loads' gate line
vq1 vdd vdd1 0
xc1 n1p n1n vcm f1 vbn vdd1 0 forcel_cmfb
vz1 f1 g1 dc 0 ac 0
iz1 0 f1 dc 0 ac 0

* ---- node 3 (mode 3 only) ----
x31 n3n n3p n3p n3n vbn vbc vbp g3 vdd 0 forcel_gm
x32 vcm vcm n3p n3n vbn vbc vbp g3 vdd 0 forcel_gm
x33 vcm vcm n3p n3n vbn vbc vbp g3 vdd 0 forcel_gmx
c3p n3p 0 {cn3}
c3n n3n 0 {cn3}
xc3 n3p n3n vcm f3 vbn vdd 0 forcel_cmfb
vz3 f3 g3 dc 0 ac 0
iz3 0 f3 dc 0 ac 0

.control
set num_threads=1
set numdgt=5
option noinit
save v(n1p) v(n1n) v(n3p) v(n3n) v(vcm) v(f1) v(g1) v(f3) v(g3) i(vq1) i(vz1) i(vz3)

* ---- operating point: the check before any figure ----
op
let cm_err_mv = 1000*((v(n1p) + v(n1n))/2 - v(vcm))
let cm3_err_mv = 1000*((v(n3p) + v(n3n))/2 - v(vcm))
let cmfb_iq_ua = 1e6*i(vq1)
let ok = (abs(cm_err_mv) lt 20) and (abs(cm3_err_mv) lt 20) and (cmfb_iq_ua gt 15) and (cmfb_iq_ua lt 25)
print cm_err_mv cm3_err_mv cmfb_iq_ua
if ok = 0
  echo "operating point wrong: no loop figures"
  quit
end

* ---- per mode: loop gain (two injections) and kicks ----
set md = 1
foreach cv 15.94p 11.16p 5.58p
  alterparam cn = $cv
  reset
  * voltage injection
  alter vz1 ac = 1
  alter iz1 ac = 0
  ac dec 20 10 1g
  set pv = $curplot
  * current injection
  alter vz1 ac = 0
  alter iz1 ac = 1
  ac dec 20 10 1g
  let tv = -{$pv}.v(f1)/{$pv}.v(g1)
  let ti = (1 - i(vz1))/i(vz1)
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac ugf when tdb=0 fall=1 > /dev/null
  meas ac phu find tph when tdb=0 fall=1 > /dev/null
  let cm_loop_db = tdb[0]
  let cm_ugf_mhz = ugf/1e6
  let cm_pm_deg = 180 + phu
  echo "* mode $md: $cv per side"
  echo "cm_loop_db_mode$md = $&cm_loop_db"
  echo "cm_ugf_mhz_mode$md = $&cm_ugf_mhz"
  echo "cm_pm_deg_mode$md = $&cm_pm_deg"
  alter iz1 ac = 0
  * kicks
  option reltol=1e-5
  tran 1n 5.7u 0 2n
  meas tran p0 find v(n1p) at=0.15u > /dev/null
  meas tran n0 find v(n1n) at=0.15u > /dev/null
  let ap = abs(v(n1p) - p0)
  let an = abs(v(n1n) - n0)
  let dev = (ap + an + abs(ap - an))/2
  meas tran pkc max dev from=0.2u to=1.2u > /dev/null
  meas tran rsc max dev from=2.2u to=2.7u > /dev/null
  meas tran pkd max dev from=3.2u to=4.2u > /dev/null
  meas tran rsd max dev from=5.2u to=5.7u > /dev/null
  let kick_cm_db_2us = 20*log10(rsc/pkc)
  let kick_dm_db_2us = 20*log10(rsd/pkd)
  option reltol=1e-3
  echo "kick_cm_db_2us_mode$md = $&kick_cm_db_2us"
  echo "kick_dm_db_2us_mode$md = $&kick_dm_db_2us"
  let mdn = $md + 1
  set md = "$&mdn"
end

* ---- node 3, mode 3: loop gain ----
alter vz1 ac = 0
alter iz1 ac = 0
alter vz3 ac = 1
alter iz3 ac = 0
ac dec 20 10 1g
set pv = $curplot
alter vz3 ac = 0
alter iz3 ac = 1
ac dec 20 10 1g
let tv = -{$pv}.v(f3)/{$pv}.v(g3)
let ti = (1 - i(vz3))/i(vz3)
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0 fall=1 > /dev/null
meas ac phu find tph when tdb=0 fall=1 > /dev/null
let cm_loop_db_node3 = tdb[0]
let cm_ugf_mhz_node3_mode3 = ugf/1e6
let cm_pm_deg_node3_mode3 = 180 + phu
print cm_loop_db_node3 cm_ugf_mhz_node3_mode3 cm_pm_deg_node3_mode3
.endc
.end
