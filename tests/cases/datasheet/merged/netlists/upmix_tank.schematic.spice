* upmix_tank
.subckt upmix_tank RFP RFN VDD VSS
.ends upmix_tank
