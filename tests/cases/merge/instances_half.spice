* one degenerated device, placed twice by instances_schematic.spice
.subckt half D G VSS
XM1 D G S VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2
XR1 S VSS sky130_fd_pr__res_generic_po w=1 l=2
.ends half
