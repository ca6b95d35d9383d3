forcel_ctrl block bench: mode and trim decode into the 8 banks

.param vcm = 1.0

VDD  VDD 0 {vdd}
VCM  CM  0 {vcm}
* the code sequence
VS1    S1    0 pwl(0 {vdd} 75n {vdd} 76n 0 150n 0 151n {vdd} 200n {vdd} 201n 0 250n 0 251n {vdd})
VS2    S2    0 pwl(0 {vdd} 50n {vdd} 51n 0 100n 0 101n {vdd} 175n {vdd} 176n 0 275n 0 276n {vdd})
VTRIM0 TRIM0 0 pwl(0 0 25n 0 26n {vdd} 225n {vdd} 226n 0 275n 0 276n {vdd} 300n {vdd} 301n 0)
VTRIM1 TRIM1 0 pwl(0 0 25n 0 26n {vdd} 125n {vdd} 126n 0 300n 0 301n {vdd} 325n {vdd} 326n 0)
VTRIM2 TRIM2 0 pwl(0 0 25n 0 26n {vdd} 225n {vdd} 226n 0 325n 0 326n {vdd} 350n {vdd} 351n 0)
VTRIM3 TRIM3 0 pwl(0 0 25n 0 26n {vdd} 225n {vdd} 226n 0 350n 0 351n {vdd} 375n {vdd} 376n 0)
VTRIM4 TRIM4 0 pwl(0 0 25n 0 26n {vdd} 225n {vdd} 226n 0 375n 0 376n {vdd} 400n {vdd} 401n 0)
VTRIM5 TRIM5 0 pwl(0 0 25n 0 26n {vdd} 125n {vdd} 126n 0 400n 0 401n {vdd} 425n {vdd} 426n 0)

XDUT S1 S2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 EN_B EN_BB EN_C EN_CB
+ TA0 TA1 TA2 TA3 TA4 TA5 TAB0 TAB1 TAB2 TAB3 TAB4 TAB5
+ TB0 TB1 TB2 TB3 TB4 TB5 TBB0 TBB1 TBB2 TBB3 TBB4 TBB5
+ TC0 TC1 TC2 TC3 TC4 TC5 TCB0 TCB1 TCB2 TCB3 TCB4 TCB5 VDD 0 forcel_ctrl

XL1 CM CM EN_B EN_BB EN_C EN_CB
+ TA0 TA1 TA2 TA3 TA4 TA5 TAB0 TAB1 TAB2 TAB3 TAB4 TAB5
+ TB0 TB1 TB2 TB3 TB4 TB5 TBB0 TBB1 TBB2 TBB3 TBB4 TBB5
+ TC0 TC1 TC2 TC3 TC4 TC5 TCB0 TCB1 TCB2 TCB3 TCB4 TCB5 VDD 0 forcel_bank
XL2 CM CM EN_B EN_BB EN_C EN_CB
+ TA0 TA1 TA2 TA3 TA4 TA5 TAB0 TAB1 TAB2 TAB3 TAB4 TAB5
+ TB0 TB1 TB2 TB3 TB4 TB5 TBB0 TBB1 TBB2 TBB3 TBB4 TBB5
+ TC0 TC1 TC2 TC3 TC4 TC5 TCB0 TCB1 TCB2 TCB3 TCB4 TCB5 VDD 0 forcel_bank
XL3 CM CM EN_B EN_BB EN_C EN_CB
+ TA0 TA1 TA2 TA3 TA4 TA5 TAB0 TAB1 TAB2 TAB3 TAB4 TAB5
+ TB0 TB1 TB2 TB3 TB4 TB5 TBB0 TBB1 TBB2 TBB3 TBB4 TBB5
+ TC0 TC1 TC2 TC3 TC4 TC5 TCB0 TCB1 TCB2 TCB3 TCB4 TCB5 VDD 0 forcel_bank
XL4 CM CM EN_B EN_BB EN_C EN_CB
+ TA0 TA1 TA2 TA3 TA4 TA5 TAB0 TAB1 TAB2 TAB3 TAB4 TAB5
+ TB0 TB1 TB2 TB3 TB4 TB5 TBB0 TBB1 TBB2 TBB3 TBB4 TBB5
+ TC0 TC1 TC2 TC3 TC4 TC5 TCB0 TCB1 TCB2 TCB3 TCB4 TCB5 VDD 0 forcel_bank
XL5 CM CM EN_B EN_BB EN_C EN_CB
+ TA0 TA1 TA2 TA3 TA4 TA5 TAB0 TAB1 TAB2 TAB3 TAB4 TAB5
+ TB0 TB1 TB2 TB3 TB4 TB5 TBB0 TBB1 TBB2 TBB3 TBB4 TBB5
+ TC0 TC1 TC2 TC3 TC4 TC5 TCB0 TCB1 TCB2 TCB3 TCB4 TCB5 VDD 0 forcel_bank
XL6 CM CM EN_B EN_BB EN_C EN_CB
+ TA0 TA1 TA2 TA3 TA4 TA5 TAB0 TAB1 TAB2 TAB3 TAB4 TAB5
+ TB0 TB1 TB2 TB3 TB4 TB5 TBB0 TBB1 TBB2 TBB3 TBB4 TBB5
+ TC0 TC1 TC2 TC3 TC4 TC5 TCB0 TCB1 TCB2 TCB3 TCB4 TCB5 VDD 0 forcel_bank
XL7 CM CM EN_B EN_BB EN_C EN_CB
+ TA0 TA1 TA2 TA3 TA4 TA5 TAB0 TAB1 TAB2 TAB3 TAB4 TAB5
+ TB0 TB1 TB2 TB3 TB4 TB5 TBB0 TBB1 TBB2 TBB3 TBB4 TBB5
+ TC0 TC1 TC2 TC3 TC4 TC5 TCB0 TCB1 TCB2 TCB3 TCB4 TCB5 VDD 0 forcel_bank
XL8 CM CM EN_B EN_BB EN_C EN_CB
+ TA0 TA1 TA2 TA3 TA4 TA5 TAB0 TAB1 TAB2 TAB3 TAB4 TAB5
+ TB0 TB1 TB2 TB3 TB4 TB5 TBB0 TBB1 TBB2 TBB3 TBB4 TBB5
+ TC0 TC1 TC2 TC3 TC4 TC5 TCB0 TCB1 TCB2 TCB3 TCB4 TCB5 VDD 0 forcel_bank

* KLU: about four times faster than Sparse on this load
.option klu

.control
set num_threads=1
save v(vdd) v(s1) v(s2) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(en_b) v(en_bb) v(en_c) v(en_cb) v(ta0) v(ta1) v(ta2) v(ta3) v(ta4) v(ta5) v(tab0) v(tab1) v(tab2) v(tab3) v(tab4) v(tab5) v(tb0) v(tb1) v(tb2) v(tb3) v(tb4) v(tb5) v(tbb0) v(tbb1) v(tbb2) v(tbb3) v(tbb4) v(tbb5) v(tc0) v(tc1) v(tc2) v(tc3) v(tc4) v(tc5) v(tcb0) v(tcb1) v(tcb2) v(tcb3) v(tcb4) v(tcb5)
* free steps between the edges, then a uniform 0.05 ns grid: 500 points a code
tran 0.05n 450n 0 2n
linearize v(vdd) v(s1) v(s2) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(en_b) v(en_bb) v(en_c) v(en_cb) v(ta0) v(ta1) v(ta2) v(ta3) v(ta4) v(ta5) v(tab0) v(tab1) v(tab2) v(tab3) v(tab4) v(tab5) v(tb0) v(tb1) v(tb2) v(tb3) v(tb4) v(tb5) v(tbb0) v(tbb1) v(tbb2) v(tbb3) v(tbb4) v(tbb5) v(tc0) v(tc1) v(tc2) v(tc3) v(tc4) v(tc5) v(tcb0) v(tcb1) v(tcb2) v(tcb3) v(tcb4) v(tcb5)
let hv = v(vdd)[0]/2
let dt = 0.05n
let ncode = 18
* input levels and the wanted outputs, as vectors over time
let l_s1 = v(s1) gt hv
let l_s2 = v(s2) gt hv
let w_en_b = (l_s1 + l_s2) gt 0.5
let w_en_bb = 1 - w_en_b
let w_en_c = l_s2
let w_en_cb = 1 - w_en_c
foreach k 0 1 2 3 4 5
  let w_ta$k = v(trim$k) gt hv
  let w_tab$k = 1 - w_ta$k
  let w_tb$k = w_ta$k * w_en_b
  let w_tbb$k = 1 - w_tb$k
  let w_tc$k = w_ta$k * w_en_c
  let w_tcb$k = 1 - w_tc$k
end
let decode_errors = 0
let t_en_max_ns = 0
let t_trim_max_ns = 0
let outputs_read = 0
foreach o en_b en_bb en_c en_cb ta0 ta1 ta2 ta3 ta4 ta5 tab0 tab1 tab2 tab3 tab4 tab5 tb0 tb1 tb2 tb3 tb4 tb5 tbb0 tbb1 tbb2 tbb3 tbb4 tbb5 tc0 tc1 tc2 tc3 tc4 tc5 tcb0 tcb1 tcb2 tcb3 tcb4 tcb5
  let lv = v($o) gt hv
  let wv = w_$o
  let tmax = 0
  let k = 0
  while k < ncode
    * level 0.55 ns before the next code
    let ie = 500*k + 489
    let decode_errors = decode_errors + (lv[$&ie] ne wv[$&ie])
    * time at the wrong level after the code's edge (midpoint 0.5 ns in)
    if k > 0
      let i0 = 500*k
      let sl = lv[$&i0,$&ie]
      let nw = length(sl)*mean(abs(sl - lv[$&ie]))
      let tmax = max(tmax, nw*dt - 0.5n)
    end
    let k = k + 1
  end
  if length(lv) ge 9000
    let outputs_read = outputs_read + 1
  end
  * the first four are the enables
  if outputs_read le 4
    let t_en_max_ns = max(t_en_max_ns, 1e9*tmax)
  else
    let t_trim_max_ns = max(t_trim_max_ns, 1e9*tmax)
  end
end
let t_max_ns = max(t_en_max_ns, t_trim_max_ns)
let codes_read = k
print t_en_max_ns t_trim_max_ns t_max_ns
print decode_errors codes_read outputs_read
.endc
.end
