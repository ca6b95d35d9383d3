# forcel_ctrl: combinational, no clock of its own. S1 and S2 are static mode
# levels (a mode is set once), so no rate applies; a virtual clock and port
# delays give each path S -> EN a budget of 2.5 ns at the slow corner, so
# that the resizer sizes the drivers for the banks' loads rather than only
# fixing slew. 2.0 ns (about the 1.77 ns that the first, hand-drawn decode
# gave at ss_1v62_m40 in its block bench) missed by 0.04 ns at the slow
# Liberty corner: a buf_16 alone takes 1.34 ns into 0.8 pF there. Units: ns,
# pF (the kit's Liberty).
current_design forcel_ctrl

create_clock -name vclk -period 4.5
set_input_delay  1.0 -clock vclk [get_ports {S1 S2}]
set_output_delay 1.0 -clock vclk [get_ports {EN_B EN_BB EN_C EN_CB}]

# S1 and S2 come from static CMOS on VDD; the block bench drives them with
# 1 ns full-swing edges (0.8 ns from 10% to 90%)
set_input_transition 0.8 [get_ports {S1 S2}]

# The banks (8 banks, 2 sides each): EN_B drives 16 NMOS switch gates of
# 29.4 um x 0.15 um (about 0.8 pF with overlaps), EN_C 16 of 25.2 um (about
# 0.7 pF, taken as 0.8); EN_BB and EN_CB 16 PMOS gates of 0.42 um (about
# 15 fF), taken as 30 fF with their wiring.
set_load 0.8  [get_ports {EN_B EN_C}]
set_load 0.03 [get_ports {EN_BB EN_CB}]
