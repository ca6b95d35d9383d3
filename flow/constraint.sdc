# forcel_ctrl: static decode, timed against a virtual clock. Units: ns, pF.
current_design forcel_ctrl

# 10 ns budget from any input to any output: static levels; the slew rule sizes the drivers
create_clock -name vclk -period 12
set_input_delay  1.0 -clock vclk [get_ports {S1 S2 TRIM[*]}]
set_output_delay 1.0 -clock vclk [all_outputs]

# 5% on every cell and wire delay, late and early
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# inputs: static CMOS on VDD, 0.8 ns from 10% to 90%
set_input_transition 0.8 [get_ports {S1 S2 TRIM[*]}]

# loads: 16 bank sides of switch gates at 1.8 fF/um, plus 0.1 pF of wiring
# EN_B: 16 x 18.4 um; EN_C: 16 x 15.76 um (base switches)
set_load 0.630 [get_ports EN_B]
set_load 0.554 [get_ports EN_C]
# TA: 16 x 0.6, 1.2, 2.4, 4.82, 9.64, 19.28 um
set_load 0.117 [get_ports {TA[0]}]
set_load 0.135 [get_ports {TA[1]}]
set_load 0.169 [get_ports {TA[2]}]
set_load 0.239 [get_ports {TA[3]}]
set_load 0.378 [get_ports {TA[4]}]
set_load 0.655 [get_ports {TA[5]}]
# TB: 16 x 0.42, 0.76, 1.52, 3.04, 6.08, 12.14 um
set_load 0.112 [get_ports {TB[0]}]
set_load 0.122 [get_ports {TB[1]}]
set_load 0.144 [get_ports {TB[2]}]
set_load 0.188 [get_ports {TB[3]}]
set_load 0.275 [get_ports {TB[4]}]
set_load 0.450 [get_ports {TB[5]}]
# TC: 16 x 0.42, 0.65, 1.3, 2.6, 5.2, 10.4 um
set_load 0.112 [get_ports {TC[0]}]
set_load 0.119 [get_ports {TC[1]}]
set_load 0.137 [get_ports {TC[2]}]
set_load 0.175 [get_ports {TC[3]}]
set_load 0.250 [get_ports {TC[4]}]
set_load 0.400 [get_ports {TC[5]}]
# complements: 16 PMOS gates of 0.42 um each
set_load 0.112 [get_ports {EN_BB EN_CB TAB[*] TBB[*] TCB[*]}]
