* two-device cell for the finger merge tests
.subckt cell A B G S VSS
XM1 A G S VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2
XM2 B G S VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1
XR1 S VSS sky130_fd_pr__res_generic_po w=1 l=2
.ends cell
