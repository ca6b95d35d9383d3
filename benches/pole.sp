* Forcel pole bench: the complex pole alone (forcel_pole, the drawn core), biased by
* forcel_bias and held at VCM by a forcel_cmfb on each node pair, as in the filter.
* The pole's node equations (differential, C the node's capacitance, g its loss):
*   (sC + g) VI = G*AI - Gx*VQ        (sC + g) VQ = G*AQ + Gx*VI
* Two AC runs a mode, the I input alone and the Q input alone, give the 2 x 2
* transfer H = V/A at the mode's fo; forcel.post pole inverts it: H^-1 = Y/G, whose
* off-diagonal terms are +Gx/G (XXI, into the I node) and -Gx/G (XXQ), and whose
* diagonal's imaginary part is wC/G, so the pole frequency Gx/(2 pi C) follows.
* Enables are ideal sources here: the mode decode is not part of the pole. The
* pole (its extraction, or with --schematic its cells) comes from signoff.
.include spice/forcel_bias.spice
.include spice/forcel_cmfb.spice
vdd vdd 0 {vdd}
xbias vbn vbc vbp vcm vdd 0 forcel_bias
xp aip ain aqp aqn oip oin oqp oqn cfi cfq vbn vbc vbp enb enbb enc encb vdd 0 forcel_pole
xci oip oin vcm cfi vbn vdd 0 forcel_cmfb
xcq oqp oqn vcm cfq vbn vdd 0 forcel_cmfb
* mode 1 (S1 S2 = 11): EN_B and EN_C high
venb enb 0 {vdd}
eenbb enbb 0 vdd enb 1
venc enc 0 {vdd}
eencb encb 0 vdd enc 1
* inputs centred on VCM; AC: a unit differential on I, then on Q
bcm cmsrc 0 v=v(vcm)
vaip aip cmsrc dc 0 ac 0.5
vain cmsrc ain dc 0 ac 0.5
vaqp aqp cmsrc dc 0 ac 0
vaqn cmsrc aqn dc 0 ac 0
* a DC load on each node: the pole alone integrates, so 26.7 kOhm a side to VCM (a
* quarter of G, differential) sets its DC gain; it adds to g only, not to C or Gx
rtip oip vcm 26.7k
rtin oin vcm 26.7k
rtqp oqp vcm 26.7k
rtqn oqn vcm 26.7k
.control
set num_threads=1
op
write pole_op.raw vcm oip oin oqp oqn
foreach m 1 2 3
  if $m = 1
    set fm = 1.75meg
  end
  if $m = 2
    alter venc dc = 0
    set fm = 2.5meg
  end
  if $m = 3
    alter venb dc = 0
    set fm = 5meg
  end
  alter vaip acmag = 0.5
  alter vain acmag = 0.5
  alter vaqp acmag = 0
  alter vaqn acmag = 0
  ac lin 1 $fm $fm
  write pole_m{$m}_a.raw oip oin oqp oqn
  alter vaip acmag = 0
  alter vain acmag = 0
  alter vaqp acmag = 0.5
  alter vaqn acmag = 0.5
  ac lin 1 $fm $fm
  write pole_m{$m}_b.raw oip oin oqp oqn
end
.endc
.end
