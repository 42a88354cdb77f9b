* upmix bias for the tails, the pair gates and the IF amplifier head source

.subckt upmix_bias IREF VTAIL VBG VPB VDD VSS

* tail mirror master
* IREF reaches the master through a short poly strip, because a subcircuit
* cannot join two ports without an element. It drops about 2.5 mV.
XRI IREF VTAIL sky130_fd_pr__res_generic_po w=1 l=1 $ one square
* The master's drain is held one pair Vgs below VBG, which is where the pair puts SP and SN,
* so the master sees the tails' Vds at every corner and the ratio stays a plain 20.
XMC VTAIL VBG MASTER VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ one pair finger at the pair's current density
XMN1 MASTER VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 as=3.48 ad=1.74 ps=25.16 pd=12.58 $ one tail unit, drain at the tails' Vds

* VPB branch
XMN2 VPB VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 as=3.48 ad=1.74 ps=25.16 pd=12.58 $ one tail unit
XMP1 VPB VPB VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.35 nf=6 as=5.8 ad=4.35 ps=42.32 pd=31.74 $ one head source unit

* VBG branch
XMP2 VBG VPB VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.35 nf=6 as=5.8 ad=4.35 ps=42.32 pd=31.74 $ one head source unit
XMN3 VBG VBG RS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ one pair finger, pair current density
XRS RS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=10 $ 5.2 kohm, pair sources near 0.22 V

* wiring
Cw_VTAIL VTAIL VSS 20f $ estimated wire load
Cw_VBG VBG VSS 20f $ estimated wire load
Cw_VPB VPB VSS 20f $ estimated wire load

.ends upmix_bias
