* Model bench, the complex pole (forcel.modelbench): the drawn forcel_pole (its
* extraction, from signoff) alone, biased by forcel_bias, each node pair held at VCM
* by a forcel_cmfb, its enables from forcel_ctrl, inputs at VCM (AC ground). Per mode
* a differential AC current into one node pair at a time (into P, out of N) gives
* the 2 x 2 impedance matrix at the mode's fo; its inverse's diagonal is each pair's
* own admittance, C = Im(Y)/w: the bank and every cell input and output on the node,
* with the pole's drawn wiring. A unit differential input on I, then on Q, gives the
* transfer H = V/A; with Y H = diag(G_I, G_Q) (the node equations Y V = G A) it gives
* the drawn cells' own G, and Y's off-diagonal terms their Gx. A common-mode current
* into the I pair gives the CMFB's hold on the node's common mode.
vdd vdd 0 {vdd}
xbias vbn vbc vbp vcm vdd 0 forcel_bias
xctl s1 s2 enb enbb enc encb vdd 0 forcel_ctrl
xp aip ain aqp aqn oip oin oqp oqn cfi cfq vbn vbc vbp enb enbb enc encb vdd 0 forcel_pole
xci oip oin vcm cfi vbn vdd 0 forcel_cmfb
xcq oqp oqn vcm cfq vbn vdd 0 forcel_cmfb
es1 s1 0 vdd 0 1
es2 s2 0 vdd 0 1
bcm cmsrc 0 v=v(vcm)
vaip aip cmsrc dc 0 ac 0
vain cmsrc ain dc 0 ac 0
vaqp aqp cmsrc dc 0 ac 0
vaqn cmsrc aqn dc 0 ac 0
* a DC load (real only) sets the lone pole's differential DC gain, as in the pole bench
rtip oip vcm 26.7k
rtin oin vcm 26.7k
rtqp oqp vcm 26.7k
rtqn oqn vcm 26.7k
idi oin oip dc 0 ac 0
idq oqn oqp dc 0 ac 0
icm 0 oip dc 0 ac 0
icn 0 oin dc 0 ac 0
.control
set num_threads=1
op
write pole_op.raw vcm oip oin oqp oqn
foreach m 1 2 3
  if $m = 1
    set fm = 1.75meg
  end
  if $m = 2
    alter es2 gain = 0
    set fm = 2.5meg
  end
  if $m = 3
    alter es1 gain = 0
    set fm = 5meg
  end
  foreach d idi idq
    alter $d acmag = 1
    ac lin 1 $fm $fm
    write pole_m{$m}_{$d}.raw oip oin oqp oqn
    alter $d acmag = 0
  end
  alter vaip acmag = 0.5
  alter vain acmag = 0.5
  ac lin 1 $fm $fm
  write pole_m{$m}_a.raw oip oin oqp oqn
  alter vaip acmag = 0
  alter vain acmag = 0
  alter vaqp acmag = 0.5
  alter vaqn acmag = 0.5
  ac lin 1 $fm $fm
  write pole_m{$m}_b.raw oip oin oqp oqn
  alter vaqp acmag = 0
  alter vaqn acmag = 0
end
* common mode: 0.5 A into each side of the I pair, mode 3, at 1.75 MHz
alter icm acmag = 0.5
alter icn acmag = 0.5
ac lin 1 1.75meg 1.75meg
write pole_cm.raw oip oin
.endc
.end
