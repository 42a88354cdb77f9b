* upmix_iqtank
.subckt upmix_iqtank RFP RFN VDD VSS
.ends upmix_iqtank
