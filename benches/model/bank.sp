* Model bench, the bank alone: its switches' on-resistance
vdd vdd 0 {vdd}
vcm cm 0 1.0
vtp tp cm dc 0 ac 1
vtn tn cm dc 0 ac 1
xbk tp tn enb enbb enc encb
+ ta0 ta1 ta2 ta3 ta4 ta5 tab0 tab1 tab2 tab3 tab4 tab5
+ tb0 tb1 tb2 tb3 tb4 tb5 tbb0 tbb1 tbb2 tbb3 tbb4 tbb5
+ tc0 tc1 tc2 tc3 tc4 tc5 tcb0 tcb1 tcb2 tcb3 tcb4 tcb5 vdd 0 forcel_bank
* ideal enables
eenb enb 0 vdd 0 0
eenbb enbb 0 vdd enb 1
eenc enc 0 vdd 0 0
eencb encb 0 vdd enc 1
.include benches/trim_lines.sp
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
