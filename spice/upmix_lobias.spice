* upmix LO coupling and quad gate bias

.subckt upmix_lobias LOP LON LOGP LOGN VDD VSS

* Coupling
XCp1 LOP LOGP sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 2 x 1 pF, about 92 percent of the LO reaches the two 60 um quad gates
XCp2 LOP LOGP sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ second half, 30 um is the largest MIM
XCn1 LON LOGN sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ as XCp1
XCn2 LON LOGN sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ as XCp2

* Divider
* The tap sits at 7/9 of VDD rather than 0.8, so the gate peak just after a
* rising LO edge stays under 1.98 V at ff_cold.
XRtop1 VDD upper1 VSS sky130_fd_pr__res_high_po w=0.69 l=13.7 $ 7 kohm unit, 29 uA through the nine at tt
XRtop2 upper1 tap VSS sky130_fd_pr__res_high_po w=0.69 l=13.7 $ unit
XRlow1 tap lower1 VSS sky130_fd_pr__res_high_po w=0.69 l=13.7 $ unit
XRlow2 lower1 lower2 VSS sky130_fd_pr__res_high_po w=0.69 l=13.7 $ unit
XRlow3 lower2 lower3 VSS sky130_fd_pr__res_high_po w=0.69 l=13.7 $ unit
XRlow4 lower3 lower4 VSS sky130_fd_pr__res_high_po w=0.69 l=13.7 $ unit
XRlow5 lower4 lower5 VSS sky130_fd_pr__res_high_po w=0.69 l=13.7 $ unit
XRlow6 lower5 lower6 VSS sky130_fd_pr__res_high_po w=0.69 l=13.7 $ unit
XRlow7 lower6 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=13.7 $ unit

* Gate feeds
XRgp tap LOGP VSS sky130_fd_pr__res_high_po w=0.69 l=3 $ 1.9 kohm, 4 ns with the coupling at tt
XRgn tap LOGN VSS sky130_fd_pr__res_high_po w=0.69 l=3 $ as XRgp

.ends upmix_lobias
