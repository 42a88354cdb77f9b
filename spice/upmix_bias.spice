* upmix bias for the tails, the pair gates and the IF amplifier head source

.subckt upmix_bias IREF VTAIL VBG VPB VDD VSS

* tail mirror master
* IREF reaches the master through a short poly strip, because a subcircuit
* cannot join two ports without an element. It drops about 2.5 mV.
XRI IREF VTAIL sky130_fd_pr__res_generic_po w=1 l=1 $ one square
* The master's drain is held one pair Vgs below VBG, which is where the pair puts SP and SN,
* so the master sees the tails' Vds at every corner and the ratio stays a plain 20.
XMC VTAIL VBG MASTER VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ one pair finger at the pair's current density
XMN1 MASTER VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 as=3.48 ad=1.74 ps=25.16 pd=12.58 $ one tail unit, drain at the tails' Vds

* IREF copy for the VBG branch
* Cascoded as the master is, because its drain would otherwise sit near 1 V against the
* master's 0.2 V and carry 10 percent more than IREF into the VBG replica.
XMC2 MIRROR VBG COPY VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ as XMC
XMN2 COPY VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 as=3.48 ad=1.74 ps=25.16 pd=12.58 $ one tail unit
XMP1 MIRROR MIRROR VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.35 nf=6 as=5.8 ad=4.35 ps=42.32 pd=31.74 $ one head source unit

* VBG branch
XMP2 VBG MIRROR VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.35 nf=6 as=5.8 ad=4.35 ps=42.32 pd=31.74 $ one head source unit
XMN3 VBG VBG RS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.3 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ one pair finger, pair current density
XRS RS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=12 $ 6.2 kohm, pair sources near 0.26 V, the tails keep 60 mV at ss, 85 C with low R

* constant-gm reference for the head source
* A beta multiplier on the feedback resistor's own poly, so the inverters' gm follows 1/Rf.
* The left branch is one inverter at 1/22 scale with its input tied to its output, fed by a
* head unit. XMP7 lifts the right head unit's drain to the same level, so both head units
* work within 0.1 V of the drain voltage of the head in upmix_ifamp, and the head copies the
* reference current at any supply. At ff and 85 C XMP7 leaves saturation and SHIFT sits up to
* 35 mV above REPLICA, which raises the current slightly.
XMP4 REPLICA VPB VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.35 nf=6 as=5.8 ad=4.35 ps=42.32 pd=31.74 $ one head unit
XMP6 GATE GATE REPLICA REPLICA sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=3 as=2.9 ad=2.9 ps=21.16 pd=21.16 $ inverter PMOS over 22, well on its source as in the inverter
XMN4 GATE GATE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 as=4.35 ad=2.9 ps=31.74 pd=21.16 $ inverter NMOS W/L over 22, l=1 to keep DIBL out of the multiplier
XMP3 SHIFT VPB VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.35 nf=6 as=5.8 ad=4.35 ps=42.32 pd=31.74 $ one head unit
XMP7 VPB GATE SHIFT SHIFT sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=3 as=2.9 ad=2.9 ps=21.16 pd=21.16 $ matches XMP6
XMN5 VPB GATE DEGENERATION VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=1 nf=32 as=24.65 ad=23.2 ps=179.86 pd=169.28 $ eight XMN4, IR near 0.1 V

* degeneration string
* Fourteen copies of the feedback resistor, 2.15 kohm, set 1.0 mA in each inverter at tt.
XRD1 DEGENERATION string1 sky130_fd_pr__res_generic_po w=5.3 l=16.7 $ as XRFP in upmix_ifamp
XRD2 string1 string2 sky130_fd_pr__res_generic_po w=5.3 l=16.7 $ as XRD1
XRD3 string2 string3 sky130_fd_pr__res_generic_po w=5.3 l=16.7 $ as XRD1
XRD4 string3 string4 sky130_fd_pr__res_generic_po w=5.3 l=16.7 $ as XRD1
XRD5 string4 string5 sky130_fd_pr__res_generic_po w=5.3 l=16.7 $ as XRD1
XRD6 string5 string6 sky130_fd_pr__res_generic_po w=5.3 l=16.7 $ as XRD1
XRD7 string6 string7 sky130_fd_pr__res_generic_po w=5.3 l=16.7 $ as XRD1
XRD8 string7 string8 sky130_fd_pr__res_generic_po w=5.3 l=16.7 $ as XRD1
XRD9 string8 string9 sky130_fd_pr__res_generic_po w=5.3 l=16.7 $ as XRD1
XRD10 string9 string10 sky130_fd_pr__res_generic_po w=5.3 l=16.7 $ as XRD1
XRD11 string10 string11 sky130_fd_pr__res_generic_po w=5.3 l=16.7 $ as XRD1
XRD12 string11 string12 sky130_fd_pr__res_generic_po w=5.3 l=16.7 $ as XRD1
XRD13 string12 string13 sky130_fd_pr__res_generic_po w=5.3 l=16.7 $ as XRD1
XRD14 string13 VSS sky130_fd_pr__res_generic_po w=5.3 l=16.7 $ as XRD1

* start-up
* The multiplier also rests with no current. While GATE is low, KICK rises and XMS1 pulls VPB
* down. Once the reference runs, XMS2 holds KICK within 10 mV of VSS, and XMS1 then leaks
* under 1 ppm of the reference current.
XMS1 VPB KICK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ only has to start the head units
XMS2 KICK GATE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 as=4.35 ad=2.9 ps=31.74 pd=21.16 $ copy of XMN4, sinks far more than XMS3 gives
XMS3 KICK VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long, 1.5 to 5 uA

* start-up of the VBG loop
* XMC2 feeds VBG through XMP1 and XMP2 and takes its gate from VBG, so under mismatch the loop
* can also rest with VBG near 0.5 V and almost no current. Whatever part of IREF the master
* cannot take then lifts VTAIL, and XMS4 carries it into XMN3 until XMC and its twin XMC2 take
* IREF. Once live, VTAIL sits 0.3 to 0.4 V below VBG and XMS4 is off with its gate on its source.
XMS4 VTAIL VTAIL VBG VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ lvt for drive at 1.62 V and -40 C

.ends upmix_bias
