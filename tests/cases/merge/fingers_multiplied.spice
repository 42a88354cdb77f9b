X0 A G S VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3.0 as=0.9 ps=6.0 w=3 l=0.15 M=2
