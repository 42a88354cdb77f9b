* upmix_core, extracted by the project
* upmix_core
.subckt upmix_core GP GN MODE VTAIL LOGP LOGN RFP RFN VSS
.ends upmix_core
