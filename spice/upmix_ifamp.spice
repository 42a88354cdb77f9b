* upmix IF amplifier
.subckt upmix_ifamp IFP IFN GP GN VBG VPB VDD VSS

* shared head source
* 44 copies of the head unit of the constant-gm reference in upmix_bias (pfet_01v8 w=30 l=0.35
* nf=6). Those units work within 0.1 V of this drain voltage, so each side gets about 21.5 times
* the reference current at any supply, 1.0 mA at tt.
XMH HEAD VPB VDD VDD sky130_fd_pr__pfet_01v8 w=1320 l=0.35 nf=264 as=192.8 ad=191.4 ps=1407 pd=1397 $ wide so |Vdsat| stays near 0.11 V at ss_cold

* inverters
* The PMOS well is tied to HEAD, not VDD, to avoid body effect on the stack at 1.62 V.
XMNP OUTP IFP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.18 nf=16 as=13.05 ad=11.6 ps=95.22 pd=84.64 $ gm/ID near 14 at 1 mA, l=0.18 for ro
XMNN OUTN IFN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.18 nf=16 as=13.05 ad=11.6 ps=95.22 pd=84.64 $ matches XMNP
XMPP OUTP IFP HEAD HEAD sky130_fd_pr__pfet_01v8_lvt w=350 l=0.35 nf=70 as=52.2 ad=50.75 ps=380.9 pd=370.3 $ wide for a low Vsg at ss_cold, gm/ID near 9
XMPN OUTN IFN HEAD HEAD sky130_fd_pr__pfet_01v8_lvt w=350 l=0.35 nf=70 as=52.2 ad=50.75 ps=380.9 pd=370.3 $ matches XMPP

* feedback resistors
* The kit gives this poly a body mismatch of 0.12/sqrt(w*l), with w and l in um, and the gain
* moves 1.2 times as much as Rf. At 88 um2 each resistor holds 1.3 percent (sigma), which keeps
* the gain ratio of two amplifiers near 0.15 dB for the I/Q pair.
XRFP OUTP IFP sky130_fd_pr__res_generic_po w=5.3 l=16.7 $ 154 ohm sets Rin near 50 ohm and gain near 2
XRFN OUTN IFN sky130_fd_pr__res_generic_po w=5.3 l=16.7 $ matches XRFP

* coupling to the pair gates
XCP OUTP GP sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, largest MIM; 0.87 of the swing reaches the large pair's gates at tt
XCN OUTN GN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ matches XCP
XRBP VBG GP VSS sky130_fd_pr__res_high_po w=0.69 l=86 $ 40 kohm puts the high-pass corner near 2 MHz
XRBN VBG GN VSS sky130_fd_pr__res_high_po w=0.69 l=86 $ matches XRBP

.ends upmix_ifamp
