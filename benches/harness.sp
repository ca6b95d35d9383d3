* Forcel bench harness (architecture section 3), included by every filter bench.
* The deck supplies VDD (node vdd), S1 and S2 (nodes s1, s2) and .param sig_pk,
* the peak of each input side's sine (0 for small-signal benches).
* forcel_pole comes from signoff (its extraction; with --schematic, its cells)
.include spice/forcel.spice
xf inip inin inqp inqn outip outin outqp outqn s1 s2
+ trim5 trim4 trim3 trim2 trim1 trim0 vcm vdd 0 forcel
* ---- trim code: .param trim (29 untrimmed), one bit a source, at VDD
.param trim=29
et0 trim0 0 vdd 0 {floor(trim/1)-2*floor(trim/2)}
et1 trim1 0 vdd 0 {floor(trim/2)-2*floor(trim/4)}
et2 trim2 0 vdd 0 {floor(trim/4)-2*floor(trim/8)}
et3 trim3 0 vdd 0 {floor(trim/8)-2*floor(trim/16)}
et4 trim4 0 vdd 0 {floor(trim/16)-2*floor(trim/32)}
et5 trim5 0 vdd 0 {floor(trim/32)-2*floor(trim/64)}
* ---- quadrature sources centred on VCM, 1 kOhm per side (a passive mixer's output;
* noiseless, so the noise bench reads Forcel's own). AC: unit differential on I.
* Transient: sig_pk per side, Q lagging I by 90 degrees (a positive-sequence tone).
bcm cmsrc 0 v=v(vcm)
vip sip cmsrc dc 0 ac 0.5 sin(0 {sig_pk} 1.75meg 0 0 0)
vin cmsrc sin dc 0 ac 0.5 sin(0 {sig_pk} 1.75meg 0 0 0)
vqp sqp cmsrc dc 0 ac 0 sin(0 {sig_pk} 1.75meg 0 0 -90)
vqn cmsrc sqn dc 0 ac 0 sin(0 {sig_pk} 1.75meg 0 0 -90)
rip sip inip 1k noisy=0
rin sin inin 1k noisy=0
rqp sqp inqp 1k noisy=0
rqn sqn inqn 1k noisy=0
* ---- a lone copy of forcel_bias's resistor string, fed a known 4.1667 uA: the post
* reads the bias unit current of this run as I_U = V(xf.xbias.sr0) / (V(rlu) / 4.1667 uA)
* and judges the filter alive by its supply current against I_U (review FC1)
.include benches/bias_string.sp
ilu 0 rlu 4.1667u
xlu rlu 0 bias_string_copy
* ---- the next stage on each output: a forcel_gm copy plus 50 fF a side, fed from
* its own supply vdd_ns (DR10) and its own ideal bias references, outputs held at VCM
vdd_ns vdd_ns 0 1.8
ins_n vdd_ns vbn_ns 4.1667u
xns_n vbn_ns vbn_ns 0 0 sky130_fd_pr__nfet_01v8 w=5.333 l=8
ins_p vbp_ns 0 4.1667u
xns_p vbp_ns vbp_ns vdd_ns vdd_ns sky130_fd_pr__pfet_01v8_lvt w=17.5 l=6
bns_c vbc_ns 0 v=v(vcm)+0.25
bns_o nsout 0 v=v(vcm)
xnsi outip outin nsout nsout vbn_ns vbc_ns vbp_ns vdd_ns vdd_ns 0 forcel_gm
xnsq outqp outqn nsout nsout vbn_ns vbc_ns vbp_ns vdd_ns vdd_ns 0 forcel_gm
cnsip outip 0 50f
cnsin outin 0 50f
cnsqp outqp 0 50f
cnsqn outqn 0 50f
