* Ideal trim lines at .param trim from the enables enb and enc, as forcel_ctrl decodes them
.param trim=29
eta0 ta0 0 vdd 0 {floor(trim/1)-2*floor(trim/2)}
etab0 tab0 0 vdd ta0 1
etb0 tb0 0 enb 0 {floor(trim/1)-2*floor(trim/2)}
etbb0 tbb0 0 vdd tb0 1
etc0 tc0 0 enc 0 {floor(trim/1)-2*floor(trim/2)}
etcb0 tcb0 0 vdd tc0 1
eta1 ta1 0 vdd 0 {floor(trim/2)-2*floor(trim/4)}
etab1 tab1 0 vdd ta1 1
etb1 tb1 0 enb 0 {floor(trim/2)-2*floor(trim/4)}
etbb1 tbb1 0 vdd tb1 1
etc1 tc1 0 enc 0 {floor(trim/2)-2*floor(trim/4)}
etcb1 tcb1 0 vdd tc1 1
eta2 ta2 0 vdd 0 {floor(trim/4)-2*floor(trim/8)}
etab2 tab2 0 vdd ta2 1
etb2 tb2 0 enb 0 {floor(trim/4)-2*floor(trim/8)}
etbb2 tbb2 0 vdd tb2 1
etc2 tc2 0 enc 0 {floor(trim/4)-2*floor(trim/8)}
etcb2 tcb2 0 vdd tc2 1
eta3 ta3 0 vdd 0 {floor(trim/8)-2*floor(trim/16)}
etab3 tab3 0 vdd ta3 1
etb3 tb3 0 enb 0 {floor(trim/8)-2*floor(trim/16)}
etbb3 tbb3 0 vdd tb3 1
etc3 tc3 0 enc 0 {floor(trim/8)-2*floor(trim/16)}
etcb3 tcb3 0 vdd tc3 1
eta4 ta4 0 vdd 0 {floor(trim/16)-2*floor(trim/32)}
etab4 tab4 0 vdd ta4 1
etb4 tb4 0 enb 0 {floor(trim/16)-2*floor(trim/32)}
etbb4 tbb4 0 vdd tb4 1
etc4 tc4 0 enc 0 {floor(trim/16)-2*floor(trim/32)}
etcb4 tcb4 0 vdd tc4 1
eta5 ta5 0 vdd 0 {floor(trim/32)-2*floor(trim/64)}
etab5 tab5 0 vdd ta5 1
etb5 tb5 0 enb 0 {floor(trim/32)-2*floor(trim/64)}
etbb5 tbb5 0 vdd tb5 1
etc5 tc5 0 enc 0 {floor(trim/32)-2*floor(trim/64)}
etcb5 tcb5 0 vdd tc5 1
