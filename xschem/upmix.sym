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
P 4 5 -100 -100 100 -100 100 80 -100 80 -100 -100 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 100 -20 120 -20 {}
L 4 100 0 120 0 {}
L 4 0 -120 0 -100 {}
L 4 0 80 0 100 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=IFP dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=IFN dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=LOP dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=LON dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=MODE dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=IREF dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=RFP dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=RFN dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {IFP} -95 -86 0 0 0.2 0.2 {}
T {IFN} -95 -66 0 0 0.2 0.2 {}
T {LOP} -95 -26 0 0 0.2 0.2 {}
T {LON} -95 -6 0 0 0.2 0.2 {}
T {MODE} -95 34 0 0 0.2 0.2 {}
T {IREF} -95 54 0 0 0.2 0.2 {}
T {RFP} 95 -26 0 1 0.2 0.2 {}
T {RFN} 95 -6 0 1 0.2 0.2 {}
T {VDD} -10 -96 0 0 0.2 0.2 {}
T {VSS} -10 64 0 0 0.2 0.2 {}
T {@symname} -100 -125 0 0 0.25 0.25 {}
T {@name} 100 -125 0 1 0.25 0.25 {}
