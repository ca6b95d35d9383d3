forcel_bank block bench: capacitance per mode, ratios, switch phase
* Both sides are driven by their own AC-grounded sources at the node common
* mode; Y = -I(source) / V. C = Im(Y) / omega at the mode's fo; the switch
* phase is 90 degrees less the angle of Y at fo + fc (mode 1 3.25 MHz,
* mode 2 4.64 MHz, mode 3 9.28 MHz).
* CXP, CXN stand for the node allowance X = 0.15 pF per side that the rest of
* the node adds (cell drains, gates, wiring) and that the bank leaves out of
* Ca: ideal capacitors in the BENCH only, so that the totals and ratios refer
* to the full node. Change them with X in spice/forcel_bank.spice.

.param vcm = 1.0

VDD  VDD 0 {vdd}
* EN levels from {vdd}; the complements follow as VDD - EN
VENB EN_B  0 {vdd}
EBB  EN_BB 0 VDD EN_B 1
VENC EN_C  0 {vdd}
ECB  EN_CB 0 VDD EN_C 1
VTP  TP 0 dc {vcm} ac 1
VTN  TN 0 dc {vcm} ac 1
CXP  TP 0 0.15p
CXN  TN 0 0.15p

XDUT TP TN EN_B EN_BB EN_C EN_CB VDD 0 forcel_bank

.control
set num_threads=1
set numdgt=7
save i(vtp) i(vtn) v(xdut.bbp) v(xdut.bcp) v(xdut.bbn) v(xdut.bcn)

* ---- mode 1: EN_B = EN_C = 1 ----
ac lin 1 1.75meg 1.75meg
let cp = -imag(i(vtp))/(2*pi*1.75meg)
let cn = -imag(i(vtn))/(2*pi*1.75meg)
set pm1 = $curplot
ac lin 1 3.25meg 3.25meg
let y = -i(vtp)
let ph = 90 - 180/pi*cph(y)
set pp1 = $curplot

* ---- mode 2: EN_B = 1, EN_C = 0 ----
alter venc dc=0
op
let vb = v(xdut.bcp)
set po2 = $curplot
ac lin 1 2.5meg 2.5meg
let cp = -imag(i(vtp))/(2*pi*2.5meg)
let cn = -imag(i(vtn))/(2*pi*2.5meg)
set pm2 = $curplot
ac lin 1 4.64meg 4.64meg
let y = -i(vtp)
let ph = 90 - 180/pi*cph(y)
set pp2 = $curplot

* ---- mode 3: EN_B = EN_C = 0 ----
alter venb dc=0
op
let vb = v(xdut.bbp)
let vc = v(xdut.bcp)
let vbn = v(xdut.bbn)
let vcn = v(xdut.bcn)
set po3 = $curplot
ac lin 1 5meg 5meg
let cp = -imag(i(vtp))/(2*pi*5meg)
let cn = -imag(i(vtn))/(2*pi*5meg)
set pm3 = $curplot
ac lin 1 9.28meg 9.28meg
let y = -i(vtp)
let ph = 90 - 180/pi*cph(y)
set pp3 = $curplot

* ---- figures ----
let c_mode1_pf = {$pm1}.cp*1e12
let c_mode2_pf = {$pm2}.cp*1e12
let c_mode3_pf = {$pm3}.cp*1e12
let r21 = c_mode2_pf/c_mode3_pf
let r31 = c_mode1_pf/c_mode3_pf
let r21_err_pct = 100*(r21/2 - 1)
let r31_err_pct = 100*(r31/(20/7) - 1)
let phase_deg_mode1 = {$pp1}.ph
let phase_deg_mode2 = {$pp2}.ph
* mode 3: no switch on; the open switches' loss alone
let phase_deg_mode3 = {$pp3}.ph
* TN side against TP side, worst mode (same netlist: a wiring check)
let d1 = abs({$pm1}.cn/{$pm1}.cp - 1)
let d2 = abs({$pm2}.cn/{$pm2}.cp - 1)
let d3 = abs({$pm3}.cn/{$pm3}.cp - 1)
let tn_tp_diff_pct = 100*max(max(d1, d2), d3)
* open bottom plates at DC (the operating point converged and they sit near VSS)
let vbot_off_mode2_mv = 1000*{$po2}.vb
let vbot_off_mode3_mv = 1000*max(max(abs({$po3}.vb), abs({$po3}.vc)), max(abs({$po3}.vbn), abs({$po3}.vcn)))
print c_mode1_pf c_mode2_pf c_mode3_pf
print r21 r31 r21_err_pct r31_err_pct
print phase_deg_mode1 phase_deg_mode2 phase_deg_mode3
print tn_tp_diff_pct vbot_off_mode2_mv vbot_off_mode3_mv
.endc
.end
