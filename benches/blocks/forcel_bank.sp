forcel_bank block bench: capacitance per mode and trim code, steps, ratios, switch phase

.param vcm = 1.0

VDD  VDD 0 {vdd}
* EN levels from {vdd}; the complements follow as VDD - EN
VENB EN_B  0 {vdd}
EBB  EN_BB 0 VDD EN_B 1
VENC EN_C  0 {vdd}
ECB  EN_CB 0 VDD EN_C 1
* code bits, 0 or 1 (code 29 = 011101b at the start)
VC0 C0 0 1
VC1 C1 0 0
VC2 C2 0 1
VC3 C3 0 1
VC4 C4 0 1
VC5 C5 0 0
BTA0 TA0 0 v = v(C0) * v(VDD)
BTA1 TA1 0 v = v(C1) * v(VDD)
BTA2 TA2 0 v = v(C2) * v(VDD)
BTA3 TA3 0 v = v(C3) * v(VDD)
BTA4 TA4 0 v = v(C4) * v(VDD)
BTA5 TA5 0 v = v(C5) * v(VDD)
BTB0 TB0 0 v = v(C0) * v(EN_B)
BTB1 TB1 0 v = v(C1) * v(EN_B)
BTB2 TB2 0 v = v(C2) * v(EN_B)
BTB3 TB3 0 v = v(C3) * v(EN_B)
BTB4 TB4 0 v = v(C4) * v(EN_B)
BTB5 TB5 0 v = v(C5) * v(EN_B)
BTC0 TC0 0 v = v(C0) * v(EN_C)
BTC1 TC1 0 v = v(C1) * v(EN_C)
BTC2 TC2 0 v = v(C2) * v(EN_C)
BTC3 TC3 0 v = v(C3) * v(EN_C)
BTC4 TC4 0 v = v(C4) * v(EN_C)
BTC5 TC5 0 v = v(C5) * v(EN_C)
BAB0 TAB0 0 v = v(VDD) - v(TA0)
BAB1 TAB1 0 v = v(VDD) - v(TA1)
BAB2 TAB2 0 v = v(VDD) - v(TA2)
BAB3 TAB3 0 v = v(VDD) - v(TA3)
BAB4 TAB4 0 v = v(VDD) - v(TA4)
BAB5 TAB5 0 v = v(VDD) - v(TA5)
BBB0 TBB0 0 v = v(VDD) - v(TB0)
BBB1 TBB1 0 v = v(VDD) - v(TB1)
BBB2 TBB2 0 v = v(VDD) - v(TB2)
BBB3 TBB3 0 v = v(VDD) - v(TB3)
BBB4 TBB4 0 v = v(VDD) - v(TB4)
BBB5 TBB5 0 v = v(VDD) - v(TB5)
BCB0 TCB0 0 v = v(VDD) - v(TC0)
BCB1 TCB1 0 v = v(VDD) - v(TC1)
BCB2 TCB2 0 v = v(VDD) - v(TC2)
BCB3 TCB3 0 v = v(VDD) - v(TC3)
BCB4 TCB4 0 v = v(VDD) - v(TC4)
BCB5 TCB5 0 v = v(VDD) - v(TC5)
VTP  TP 0 dc {vcm} ac 1
VTN  TN 0 dc {vcm} ac 1
CXP  TP 0 0.15p
CXN  TN 0 0.15p

XDUT TP TN EN_B EN_BB EN_C EN_CB
+ TA0 TA1 TA2 TA3 TA4 TA5 TAB0 TAB1 TAB2 TAB3 TAB4 TAB5
+ TB0 TB1 TB2 TB3 TB4 TB5 TBB0 TBB1 TBB2 TBB3 TBB4 TBB5
+ TC0 TC1 TC2 TC3 TC4 TC5 TCB0 TCB1 TCB2 TCB3 TCB4 TCB5 VDD 0 forcel_bank

.control
set num_threads=1
set numdgt=7
save i(vtp) i(vtn)
* sweep results live in the const plot, seen from every plot
setplot const
let fm = vector(3)
let fm[0] = 1.75meg
let fm[1] = 2.5meg
let fm[2] = 5meg
let fp = vector(3)
let fp[0] = 3.25meg
let fp[1] = 4.64meg
let fp[2] = 9.28meg
let csw = vector(64)
let cp29 = vector(3)
let cn29 = vector(3)
let ph63 = vector(3)
let m = 0
while m < 3
  if m = 1
    alter venc dc=0
  end
  if m = 2
    alter venb dc=0
  end
  * ---- the 64 codes at the mode's fo
  let code = 0
  while code < 64
    let r = code
    let b5 = floor(r/32)
    let r = r - 32*b5
    let b4 = floor(r/16)
    let r = r - 16*b4
    let b3 = floor(r/8)
    let r = r - 8*b3
    let b2 = floor(r/4)
    let r = r - 4*b2
    let b1 = floor(r/2)
    let b0 = r - 2*b1
    alter vc0 dc = $&b0
    alter vc1 dc = $&b1
    alter vc2 dc = $&b2
    alter vc3 dc = $&b3
    alter vc4 dc = $&b4
    alter vc5 dc = $&b5
    let f = fm[m]
    ac lin 1 $&f $&f
    let cc = -imag(i(vtp))/(2*pi*real(frequency))
    let cq = -imag(i(vtn))/(2*pi*real(frequency))
    set acp = $curplot
    setplot const
    let csw[code] = {$acp}.cc
    if code = 29
      let cp29[m] = {$acp}.cc
      let cn29[m] = {$acp}.cq
    end
    destroy $acp
    let code = code + 1
  end
  * ---- steps over the mean step
  let dstep = csw[1,63] - csw[0,62]
  let dmean = (csw[63] - csw[0])/63
  let step_ratio_min = vecmin(dstep)/dmean
  let step_ratio_max = vecmax(dstep)/dmean
  let lsb_ff = 1e15*dmean
  print step_ratio_min step_ratio_max lsb_ff
  * ---- switch phase at fo + fc, code 63 (every trim switch on)
  alter vc0 dc = 1
  alter vc1 dc = 1
  alter vc2 dc = 1
  alter vc3 dc = 1
  alter vc4 dc = 1
  alter vc5 dc = 1
  let f = fp[m]
  ac lin 1 $&f $&f
  let y = -i(vtp)
  let ph = 90 - 180/pi*real(cph(y))
  set acp = $curplot
  setplot const
  let ph63[m] = {$acp}.ph
  destroy $acp
  let m = m + 1
end

* ---- figures at code 29 (the untrimmed totals)
let c_mode1_pf = cp29[0]*1e12
let c_mode2_pf = cp29[1]*1e12
let c_mode3_pf = cp29[2]*1e12
let r21 = c_mode2_pf/c_mode3_pf
let r31 = c_mode1_pf/c_mode3_pf
let r21_err_pct = 100*(r21/2 - 1)
let r31_err_pct = 100*(r31/(20/7) - 1)
* TN side against TP side, worst mode (same netlist: a wiring check)
let tn_tp_diff_pct = 100*vecmax(abs(cn29/cp29 - 1))
let phase_deg_mode1 = ph63[0]
let phase_deg_mode2 = ph63[1]
* mode 3: B and C switches open, A's on
let phase_deg_mode3 = ph63[2]
let phase_deg_max = vecmax(ph63)
print c_mode1_pf c_mode2_pf c_mode3_pf
print r21 r31 r21_err_pct r31_err_pct
print tn_tp_diff_pct
print phase_deg_mode1 phase_deg_mode2 phase_deg_mode3 phase_deg_max
.endc
.end
