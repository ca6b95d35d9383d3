* Lone copy of forcel_bias's string: change it with the bias
.subckt bias_string_copy TOP VSS
XR0  TOP S1  VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR1  S1  S2  VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR2  S2  S3  VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR3  S3  S4  VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR4  S4  S5  VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR5  S5  S6  VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR6  S6  S7  VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR7  S7  S8  VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR8  S8  S9  VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR9  S9  S10 VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
XR10 S10 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=3.76
.ends bias_string_copy
