v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
P 4 5 -100 -180 100 -180 100 60 -100 60 -100 -180 {}
L 4 -120 -160 -100 -160 {}
L 4 -120 -140 -100 -140 {}
L 4 -120 -120 -100 -120 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 100 -60 120 -60 {}
L 4 100 -40 120 -40 {}
L 4 0 -200 0 -180 {}
L 4 0 60 0 80 {}
B 5 -122.5 -162.5 -117.5 -157.5 {name=IFIP dir=in}
B 5 -122.5 -142.5 -117.5 -137.5 {name=IFIN dir=in}
B 5 -122.5 -122.5 -117.5 -117.5 {name=IFQP dir=in}
B 5 -122.5 -102.5 -117.5 -97.5 {name=IFQN dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=LO2P dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=LO2N dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=MODE dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=IREF dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=RFP dir=out}
B 5 117.5 -42.5 122.5 -37.5 {name=RFN dir=out}
B 5 -2.5 -202.5 2.5 -197.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {IFIP} -95 -166 0 0 0.2 0.2 {}
T {IFIN} -95 -146 0 0 0.2 0.2 {}
T {IFQP} -95 -126 0 0 0.2 0.2 {}
T {IFQN} -95 -106 0 0 0.2 0.2 {}
T {LO2P} -95 -66 0 0 0.2 0.2 {}
T {LO2N} -95 -46 0 0 0.2 0.2 {}
T {MODE} -95 -6 0 0 0.2 0.2 {}
T {IREF} -95 14 0 0 0.2 0.2 {}
T {RFP} 95 -66 0 1 0.2 0.2 {}
T {RFN} 95 -46 0 1 0.2 0.2 {}
T {VDD} -10 -176 0 0 0.2 0.2 {}
T {VSS} -10 44 0 0 0.2 0.2 {}
T {@symname} -100 -205 0 0 0.25 0.25 {}
T {@name} 100 -205 0 1 0.25 0.25 {}
