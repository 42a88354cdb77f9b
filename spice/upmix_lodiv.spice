* upmix LO divider: 3800 MHz in, I and Q at 1900 MHz to the I/Q core's quad gates
* The master latch gives I and the slave Q, a quarter LO period later.

.subckt upmix_lodiv LO2P LO2N VTAIL LOGIP LOGIN LOGQP LOGQN VDD VSS

* LO2 coupling
XCKP LO2P CKP sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, about 94 percent of LO2 reaches both clock pairs
XCKN LO2N CKN sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ as XCKP
XRCP CM CKP VSS sky130_fd_pr__res_high_po w=0.69 l=13.7 $ 7 kohm, 3.5 ns with the coupling
XRCN CM CKN VSS sky130_fd_pr__res_high_po w=0.69 l=13.7 $ as XRCP

* clock common mode at 0.7 of VDD
* Ten units of upmix_lobias's divider: the clock pairs' sources then leave the latch tails 0.16 V at ss, 1.62 V.
XRT1 VDD top1 VSS sky130_fd_pr__res_high_po w=0.69 l=13.7 $ unit
XRT2 top1 top2 VSS sky130_fd_pr__res_high_po w=0.69 l=13.7 $ unit
XRT3 top2 CM VSS sky130_fd_pr__res_high_po w=0.69 l=13.7 $ unit
XRB1 CM bottom1 VSS sky130_fd_pr__res_high_po w=0.69 l=13.7 $ unit
XRB2 bottom1 bottom2 VSS sky130_fd_pr__res_high_po w=0.69 l=13.7 $ unit
XRB3 bottom2 bottom3 VSS sky130_fd_pr__res_high_po w=0.69 l=13.7 $ unit
XRB4 bottom3 bottom4 VSS sky130_fd_pr__res_high_po w=0.69 l=13.7 $ unit
XRB5 bottom4 bottom5 VSS sky130_fd_pr__res_high_po w=0.69 l=13.7 $ unit
XRB6 bottom5 bottom6 VSS sky130_fd_pr__res_high_po w=0.69 l=13.7 $ unit
XRB7 bottom6 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=13.7 $ unit

* tail gate filter
* The tails' drains swing at 7.6 GHz. The resistor and the tails' own gate capacitance keep that
* ripple off VTAIL, which also feeds the cores' tails. It carries no DC current.
XRV VTAIL VT VSS sky130_fd_pr__res_high_po w=0.69 l=40 $ about 20 kohm, 90 ns with the tails' gates

* master latch, tracks while CKP is high; its D is the slave's output crossed
XM1 TRACKI CKP TAILI VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 as=2.61 ad=1.74 ps=19.74 pd=13.16 $ clock pair, fully switched by 0.3 V of clock
XM2 HOLDI CKN TAILI VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 as=2.61 ad=1.74 ps=19.74 pd=13.16 $ as XM1
XM3 IN QN TRACKI VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 as=1.74 ad=0.87 ps=13.16 pd=6.58 $ tracking pair
XM4 IP QP TRACKI VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 as=1.74 ad=0.87 ps=13.16 pd=6.58 $ as XM3
XM5 IN IP HOLDI VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 as=1.74 ad=0.87 ps=13.16 pd=6.58 $ cross-coupled pair, gm times the load near 1.5 while holding
XM6 IP IN HOLDI VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 as=1.74 ad=0.87 ps=13.16 pd=6.58 $ as XM5
XRIP VDD IP sky130_fd_pr__res_generic_po w=2 l=26.5 $ 640 ohm, 0.45 V at 0.7 mA, fast enough with 25 fF of wiring on each output
XRIN VDD IN sky130_fd_pr__res_generic_po w=2 l=26.5 $ as XRIP
XMTI TAILI VT VSS VSS sky130_fd_pr__nfet_01v8 w=168 l=0.5 nf=28 as=26.1 ad=24.36 ps=188.7 pd=176.12 $ 14 tail units, 0.7 mA

* slave latch, tracks while CKN is high; its D is the master's output
XM7 TRACKQ CKN TAILQ VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 as=2.61 ad=1.74 ps=19.74 pd=13.16 $ as XM1
XM8 HOLDQ CKP TAILQ VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 as=2.61 ad=1.74 ps=19.74 pd=13.16 $ as XM1
XM9 QN IP TRACKQ VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 as=1.74 ad=0.87 ps=13.16 pd=6.58 $ as XM3
XM10 QP IN TRACKQ VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 as=1.74 ad=0.87 ps=13.16 pd=6.58 $ as XM3
XM11 QN QP HOLDQ VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 as=1.74 ad=0.87 ps=13.16 pd=6.58 $ as XM5
XM12 QP QN HOLDQ VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 as=1.74 ad=0.87 ps=13.16 pd=6.58 $ as XM5
XRQP VDD QP sky130_fd_pr__res_generic_po w=2 l=26.5 $ as XRIP
XRQN VDD QN sky130_fd_pr__res_generic_po w=2 l=26.5 $ as XRIP
XMTQ TAILQ VT VSS VSS sky130_fd_pr__nfet_01v8 w=168 l=0.5 nf=28 as=26.1 ad=24.36 ps=188.7 pd=176.12 $ as XMTI

* output buffers, one per phase, driving the quad gates directly
* Fully switched, so each gate's high level is VDD and its low level VDD less 0.61 V at tt.
XB1 LOGIN IP BUFI VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 as=4.35 ad=3.48 ps=32.9 pd=26.32 $ switches 1.6 mA with the latch's 0.45 V
XB2 LOGIP IN BUFI VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 as=4.35 ad=3.48 ps=32.9 pd=26.32 $ as XB1
XRLIP VDD LOGIP sky130_fd_pr__res_generic_po w=4 l=28 $ 340 ohm: 0.53 V of swing with low R, mean above 7/9 of VDD with high R
XRLIN VDD LOGIN sky130_fd_pr__res_generic_po w=4 l=28 $ as XRLIP
XMBI BUFI VT VSS VSS sky130_fd_pr__nfet_01v8 w=384 l=0.5 nf=64 as=57.42 ad=55.68 ps=415.14 pd=402.56 $ 32 tail units, 1.6 mA
XB3 LOGQN QP BUFQ VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 as=4.35 ad=3.48 ps=32.9 pd=26.32 $ as XB1
XB4 LOGQP QN BUFQ VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 as=4.35 ad=3.48 ps=32.9 pd=26.32 $ as XB1
XRLQP VDD LOGQP sky130_fd_pr__res_generic_po w=4 l=28 $ as XRLIP
XRLQN VDD LOGQN sky130_fd_pr__res_generic_po w=4 l=28 $ as XRLIP
XMBQ BUFQ VT VSS VSS sky130_fd_pr__nfet_01v8 w=384 l=0.5 nf=64 as=57.42 ad=55.68 ps=415.14 pd=402.56 $ as XMBI

.ends upmix_lodiv
