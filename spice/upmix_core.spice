* upmix split-tail pair with switched degeneration and LO quad

.subckt upmix_core GP GN MODE VTAIL LOGP LOGN RFP RFN VSS

* input pair
XM1 DP GP SP VSS sky130_fd_pr__nfet_01v8 w=120 l=0.3 nf=20 as=19.14 ad=17.4 ps=138.38 pd=125.8 $ 1.0 mA at gm/ID near 11, four times the area of a minimum pair to quarter the offset's LO leakage
XM2 DN GN SN VSS sky130_fd_pr__nfet_01v8 w=120 l=0.3 nf=20 as=19.14 ad=17.4 ps=138.38 pd=125.8 $ same as XM1

* degeneration, two halves about the switch
* Each half is 6 um wide because its mismatch set most of the step's spread over the seeds.
XR1 SP SM sky130_fd_pr__res_generic_po w=6 l=16.3 $ 132 ohm at tt, equal margin at both ends of the step over the crossings
XR2 SM SN sky130_fd_pr__res_generic_po w=6 l=16.3 $ same as XR1

* gain switch
XMS SP MODE SN VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=20 as=9.57 ad=8.7 ps=72.38 pd=65.8 $ 14 ohm at ss_cold

* tails
XM3 SP VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=40 as=36.54 ad=34.8 ps=264.18 pd=251.6 $ 20 mirror units, the master sits at their Vds
XM4 SN VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=40 as=36.54 ad=34.8 ps=264.18 pd=251.6 $ same as XM3

* LO quad
* The quad is wide so that DP and DN stay at least 54 mV above the pair's Vdsat at the
* LO crossing, at 1.62 V and every process, temperature and passive corner of the crossings.
* It puts about 68 fF on each RF node.
XM5 RFP LOGP DP VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=20 as=9.57 ad=8.7 ps=72.38 pd=65.8 $ 0.5 mA each at the crossing
XM6 RFN LOGN DP VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=20 as=9.57 ad=8.7 ps=72.38 pd=65.8 $ same as XM5
XM7 RFN LOGP DN VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=20 as=9.57 ad=8.7 ps=72.38 pd=65.8 $ same as XM5
XM8 RFP LOGN DN VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=20 as=9.57 ad=8.7 ps=72.38 pd=65.8 $ same as XM5

.ends upmix_core
