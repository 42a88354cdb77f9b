v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {upmix.sym} 0 0 0 0 {name=x1}
C {ipin.sym} -120 -80 0 0 {name=p1 lab=IFP}
C {ipin.sym} -120 -60 0 0 {name=p2 lab=IFN}
C {ipin.sym} -120 -20 0 0 {name=p3 lab=LOP}
C {ipin.sym} -120 0 0 0 {name=p4 lab=LON}
C {ipin.sym} -120 40 0 0 {name=p5 lab=MODE}
C {ipin.sym} -120 60 0 0 {name=p6 lab=IREF}
C {opin.sym} 120 -20 0 0 {name=p7 lab=RFP}
C {opin.sym} 120 0 0 0 {name=p8 lab=RFN}
C {iopin.sym} 0 -120 3 0 {name=p9 lab=VDD}
C {iopin.sym} 0 100 1 0 {name=p10 lab=VSS}
