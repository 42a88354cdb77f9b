* upmix I/Q LC tank load: the mixer's tank retuned for the two quads of the I/Q core

.subckt upmix_iqtank RFP RFN VDD VSS

* Coils
* The PDK has no inductor model, so each coil is a plain L with a plain
* series R for its loss. The R has no temperature coefficient, which holds
* the coil Q at 10 at every corner.
Lcoilp VDD coilp 7n $ as the mixer's tank, so the MIM stays under 40 percent of the tank capacitance
Rcoilp coilp RFP 8.686 $ Q of 10 at 1975 MHz
Lcoiln VDD coiln 7n $ as Lcoilp
Rcoiln coiln RFN 8.686 $ as Rcoilp

* Tuning capacitor
XCtune RFP RFN sky130_fd_pr__cap_mim_m3_1 w=7.0 l=7.0 $ about 99 fF: centres the tank at 1975 MHz with the drawn I/Q core's two quads and joining tracks

* Q resistor
XRload RFP RFN VSS sky130_fd_pr__res_high_po w=1.41 l=6.3 $ 1.73 kohm, loaded Q near 5

* Wire loads
Cw_RFP RFP VSS 20f $ estimated wire load from the I/Q core to the tank
Cw_RFN RFN VSS 20f $ estimated wire load from the I/Q core to the tank

.ends upmix_iqtank
