X3 a_10_20# VSS sky130_fd_pr__res_generic_po w=1 l=2
C0 A B 1.5f
