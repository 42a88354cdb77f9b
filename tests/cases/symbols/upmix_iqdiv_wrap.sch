v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {upmix_iqdiv.sym} 0 0 0 0 {name=x1}
C {ipin.sym} -120 -160 0 0 {name=p1 lab=IFIP}
C {ipin.sym} -120 -140 0 0 {name=p2 lab=IFIN}
C {ipin.sym} -120 -120 0 0 {name=p3 lab=IFQP}
C {ipin.sym} -120 -100 0 0 {name=p4 lab=IFQN}
C {ipin.sym} -120 -60 0 0 {name=p5 lab=LO2P}
C {ipin.sym} -120 -40 0 0 {name=p6 lab=LO2N}
C {ipin.sym} -120 0 0 0 {name=p7 lab=MODE}
C {ipin.sym} -120 20 0 0 {name=p8 lab=IREF}
C {opin.sym} 120 -60 0 0 {name=p9 lab=RFP}
C {opin.sym} 120 -40 0 0 {name=p10 lab=RFN}
C {iopin.sym} 0 -200 3 0 {name=p11 lab=VDD}
C {iopin.sym} 0 80 1 0 {name=p12 lab=VSS}
