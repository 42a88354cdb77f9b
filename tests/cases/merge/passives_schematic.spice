* cell of passives only for the finger merge tests
.subckt cell A B VSS
XR1 A B VSS sky130_fd_pr__res_high_po w=0.69 l=13.7
XC1 A B sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends cell
