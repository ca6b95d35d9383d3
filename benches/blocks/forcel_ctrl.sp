forcel_ctrl block bench: decode of all four codes, loaded by 8 banks
* S1 S2 step through 11, 10, 00, 01 (100 ns each, 1 ns edges); each output is
* read at the end of each code as a 0/1 level (above or below VDD/2) and
* compared with EN_B = S1 | S2, EN_C = S2 and their complements.
* Load: the 8 banks of the filter, their nodes held at the common mode.

.param vcm = 1.0

VDD  VDD 0 {vdd}
VCM  CM  0 {vcm}
VS1  S1  0 pwl(0 {vdd} 100n {vdd} 101n {vdd} 200n {vdd} 201n 0 300n 0 301n 0)
VS2  S2  0 pwl(0 {vdd} 100n {vdd} 101n 0 200n 0 201n 0 300n 0 301n {vdd})

XDUT S1 S2 EN_B EN_BB EN_C EN_CB VDD 0 forcel_ctrl

XL1 CM CM EN_B EN_BB EN_C EN_CB VDD 0 forcel_bank
XL2 CM CM EN_B EN_BB EN_C EN_CB VDD 0 forcel_bank
XL3 CM CM EN_B EN_BB EN_C EN_CB VDD 0 forcel_bank
XL4 CM CM EN_B EN_BB EN_C EN_CB VDD 0 forcel_bank
XL5 CM CM EN_B EN_BB EN_C EN_CB VDD 0 forcel_bank
XL6 CM CM EN_B EN_BB EN_C EN_CB VDD 0 forcel_bank
XL7 CM CM EN_B EN_BB EN_C EN_CB VDD 0 forcel_bank
XL8 CM CM EN_B EN_BB EN_C EN_CB VDD 0 forcel_bank

.control
set num_threads=1
save v(vdd) v(s1) v(s2) v(en_b) v(en_bb) v(en_c) v(en_cb)
tran 0.1n 400n
let hv = v(vdd)[0]/2
* 50% delays into the bank load: EN_C falls at 100 ns, EN_B falls at 200 ns,
* both rise at 300 ns
meas tran tpd_enc_fall trig v(s2) val=$&hv fall=1 targ v(en_c) val=$&hv fall=1
meas tran tpd_enb_fall trig v(s1) val=$&hv fall=1 targ v(en_b) val=$&hv fall=1
meas tran tpd_enc_rise trig v(s2) val=$&hv rise=1 targ v(en_c) val=$&hv rise=1
meas tran tpd_enb_rise trig v(s2) val=$&hv rise=1 targ v(en_b) val=$&hv rise=1
let t_en_max_ns = 1e9*max(max(tpd_enc_fall, tpd_enb_fall), max(tpd_enc_rise, tpd_enb_rise))
print t_en_max_ns
* levels: on a uniform 0.1 ns grid, read at the end of each code
linearize v(vdd) v(s1) v(s2) v(en_b) v(en_bb) v(en_c) v(en_cb)
let hv = v(vdd)[0]/2
let decode_errors = 0
let k = 0
foreach code 11 10 00 01
  let ik = 950 + 1000*k
  let in1 = v(s1)[$&ik] gt hv
  let in2 = v(s2)[$&ik] gt hv
  let en_b_$code = v(en_b)[$&ik] gt hv
  let en_bb_$code = v(en_bb)[$&ik] gt hv
  let en_c_$code = v(en_c)[$&ik] gt hv
  let en_cb_$code = v(en_cb)[$&ik] gt hv
  let want_b = (in1 + in2) gt 0.5
  let want_c = in2
  let decode_errors = decode_errors + (en_b_$code ne want_b) + (en_bb_$code ne 1 - want_b)
  let decode_errors = decode_errors + (en_c_$code ne want_c) + (en_cb_$code ne 1 - want_c)
  print en_b_$code en_bb_$code en_c_$code en_cb_$code
  let k = k + 1
end
* every code was read
let codes_read = k
print decode_errors codes_read
.endc
.end
