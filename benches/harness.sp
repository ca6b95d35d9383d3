* Forcel bench harness (see doc/design.md, Benches)
* forcel_pole comes from signoff
.include spice/forcel.spice
xf inip inin inqp inqn outip outin outqp outqn s1 s2
+ trim5 trim4 trim3 trim2 trim1 trim0 vcm vdd 0 forcel
* ---- trim code, 29 untrimmed
.param trim=29
.param bit0={floor(trim/1)-2*floor(trim/2)} bit1={floor(trim/2)-2*floor(trim/4)}
.param bit2={floor(trim/4)-2*floor(trim/8)} bit3={floor(trim/8)-2*floor(trim/16)}
.param bit4={floor(trim/16)-2*floor(trim/32)} bit5={floor(trim/32)-2*floor(trim/64)}
et0 trim0 0 vdd 0 {bit0}
et1 trim1 0 vdd 0 {bit1}
et2 trim2 0 vdd 0 {bit2}
et3 trim3 0 vdd 0 {bit3}
et4 trim4 0 vdd 0 {bit4}
et5 trim5 0 vdd 0 {bit5}
* ---- quadrature sources on VCM
bcm cmsrc 0 v=v(vcm)
vip sip cmsrc dc 0 ac 0.5 sin(0 {sig_pk} 1.75meg 0 0 0)
vin cmsrc sin dc 0 ac 0.5 sin(0 {sig_pk} 1.75meg 0 0 0)
* Q a quarter period late: every source at DC at t = 0
vqp sqp cmsrc dc 0 ac 0 sin(0 {sig_pk} 1.75meg {0.25/1.75meg} 0 0)
vqn cmsrc sqn dc 0 ac 0 sin(0 {sig_pk} 1.75meg {0.25/1.75meg} 0 0)
* mixer output: 1 kOhm a side, noiseless
rip sip inip 1k noisy=0
rin sin inin 1k noisy=0
rqp sqp inqp 1k noisy=0
rqn sqn inqn 1k noisy=0
* ---- lone bias string: I_U of this run
.include benches/bias_string.sp
ilu 0 rlu 4.1667u
xlu rlu 0 bias_string_copy
* ---- next stage on each output
* own supply and ideal references
vdd_ns vdd_ns 0 1.8
ins_n vdd_ns vbn_ns 4.1667u
xns_n vbn_ns vbn_ns 0 0 sky130_fd_pr__nfet_01v8 w=5.333 l=8
ins_p vbp_ns 0 4.1667u
xns_p vbp_ns vbp_ns vdd_ns vdd_ns sky130_fd_pr__pfet_01v8_lvt w=17.5 l=6
bns_c vbc_ns 0 v=v(vcm)+0.25
bns_o nsout 0 v=v(vcm)
xnsi outip outin nsout nsout vbn_ns vbc_ns vbp_ns vdd_ns vdd_ns 0 forcel_gm
xnsq outqp outqn nsout nsout vbn_ns vbc_ns vbp_ns vdd_ns vdd_ns 0 forcel_gm
* 50 fF a side
cnsip outip 0 50f
cnsin outin 0 50f
cnsqp outqp 0 50f
cnsqn outqn 0 50f
