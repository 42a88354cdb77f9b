X0 A G S VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3.0 as=0.9 ps=6.0 w=3 l=0.15
X1 a_10_20# B VSS sky130_fd_pr__res_high_po_0p69 l=13.7x
