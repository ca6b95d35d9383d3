* Model bench, the capacitor bank (forcel.modelbench): one forcel_bank alone, each
* side driven by its own AC source at VCM, in each of the four enable states, at
* 1.75 MHz: the side's admittance gives the fixed part, and the increments EN_B and
* EN_C add give each switched capacitor with its switch's on-resistance
* (Y = jwC / (1 + jwCR)). Enables are ideal levels here.
vdd vdd 0 {vdd}
vcm cm 0 1.0
vtp tp cm dc 0 ac 1
vtn tn cm dc 0 ac 1
xbk tp tn enb enbb enc encb vdd 0 forcel_bank
eenb enb 0 vdd 0 0
eenbb enbb 0 vdd enb 1
eenc enc 0 vdd 0 0
eencb encb 0 vdd enc 1
.control
set num_threads=1
foreach st 00 10 11 01
  if $st = 10
    alter eenb gain = 1
  end
  if $st = 11
    alter eenc gain = 1
  end
  if $st = 01
    alter eenb gain = 0
  end
  ac lin 1 1.75meg 1.75meg
  write bank_{$st}.raw i(vtp) i(vtn)
end
.endc
.end
