v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {upmix_iq.sym} 0 0 0 0 {name=x1}
C {ipin.sym} -120 -160 0 0 {name=p1 lab=IFIP}
C {ipin.sym} -120 -140 0 0 {name=p2 lab=IFIN}
C {ipin.sym} -120 -120 0 0 {name=p3 lab=IFQP}
C {ipin.sym} -120 -100 0 0 {name=p4 lab=IFQN}
C {ipin.sym} -120 -60 0 0 {name=p5 lab=LOIP}
C {ipin.sym} -120 -40 0 0 {name=p6 lab=LOIN}
C {ipin.sym} -120 -20 0 0 {name=p7 lab=LOQP}
C {ipin.sym} -120 0 0 0 {name=p8 lab=LOQN}
C {ipin.sym} -120 40 0 0 {name=p9 lab=MODE}
C {ipin.sym} -120 60 0 0 {name=p10 lab=IREF}
C {opin.sym} 120 -60 0 0 {name=p11 lab=RFP}
C {opin.sym} 120 -40 0 0 {name=p12 lab=RFN}
C {iopin.sym} 0 -200 3 0 {name=p13 lab=VDD}
C {iopin.sym} 0 100 1 0 {name=p14 lab=VSS}
