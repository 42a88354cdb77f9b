* upmix LC tank load

.subckt upmix_tank RFP RFN VDD VSS

* Coils
* The PDK has no inductor model, so each coil is a plain L with a plain
* series R for its loss. The R has no temperature coefficient, which holds
* the coil Q at 10 at every corner.
Lcoilp VDD coilp 7n $ MIM stays under 40 percent of the tank capacitance
Rcoilp coilp RFP 8.686 $ Q of 10 at 1975 MHz
Lcoiln VDD coiln 7n $ as Lcoilp
Rcoiln coiln RFN 8.686 $ as Rcoilp

* Tuning capacitor
XCtune RFP RFN sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7 $ about 151 fF, centred at 1975 MHz with the extracted core and 0.5 pF outside on each side

* Q resistor
XRload RFP RFN VSS sky130_fd_pr__res_high_po w=1.41 l=6.3 $ 1.73 kohm, loaded Q near 5

* Wire loads
Cw_RFP RFP VSS 20f $ estimated wire load
Cw_RFN RFN VSS 20f $ estimated wire load

.ends upmix_tank
