* Model bench, the transconductor cells alone
vdd vdd 0 {vdd}
xb vbn vbc vbp vcm vdd 0 forcel_bias
bcm cm 0 v=v(vcm)
* ---- forcel_gm
* n input mirrors p about VCM
vgip gip cm dc 0 ac 0.5
egin gin cm cm gip 1
vgop gop cm dc 0 ac 0
vgon gon cm dc 0 ac 0
xg gip gin gop gon vbn vbc vbp gcf vdd 0 forcel_gm
xgc gop gon vcm gcf vbn vdd 0 forcel_cmfb
* output current, 1 V per A
hgo1 gio1 0 vgop 0.5
hgo gio gio1 vgon -0.5
* ---- forcel_gmx
vxip xip cm dc 0 ac 0.5
exin xin cm cm xip 1
vxop xop cm dc 0 ac 0
vxon xon cm dc 0 ac 0
xx xip xin xop xon vbn vbc vbp xcf vdd 0 forcel_gmx
xxc xop xon vcm xcf vbn vdd 0 forcel_cmfb
hxo1 xio1 0 vxop 0.5
hxo xio xio1 vxon -0.5
.control
set num_threads=1
op
write cells_op.raw vcm i(vdd)
* G and its phase, both cells
ac dec 20 10k 100meg
write cells_g.raw i(vgop) i(vgon) i(vxop) i(vxon)
* output admittance
alter vgip ac = 0
alter vxip ac = 0
alter vgop ac = 0.5
alter vgon ac = -0.5
alter vxop ac = 0.5
alter vxon ac = -0.5
ac dec 20 10k 100meg
write cells_yout.raw i(vgop) i(vgon) i(vxop) i(vxon)
* input admittance
alter vgop ac = 0
alter vgon ac = 0
alter vxop ac = 0
alter vxon ac = 0
alter vgip ac = 0.5
alter vxip ac = 0.5
ac dec 20 10k 100meg
write cells_yin.raw i(vgip) i(egin) i(vxip) i(exin) v(gip) v(gin)
* input-referred noise density
noise v(gio) vgip dec 10 10k 20meg
setplot previous
write cells_noise_gm.raw inoise_spectrum onoise_spectrum
setplot const
noise v(xio) vxip dec 10 10k 20meg
setplot previous
write cells_noise_gmx.raw inoise_spectrum onoise_spectrum
setplot const
* large-signal sweep, each cell
dc vgip -0.1 0.1 0.0025
write cells_dc_gm.raw v(gip) v(gin) i(vgop) i(vgon)
dc vxip -0.1 0.1 0.0025
write cells_dc_gmx.raw v(xip) v(xin) i(vxop) i(vxon)
.endc
.end
