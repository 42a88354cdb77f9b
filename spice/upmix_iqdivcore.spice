* upmix I/Q core on its LO divider: the drawn I/Q core with the divider on its centre line
* The four LO routes between them are drawn in this cell, so their match is extracted with it.

.include upmix_iqcore.spice
.include upmix_lodiv.spice

.subckt upmix_iqdivcore GIP GIN GQP GQN MODE VTAIL LO2P LO2N RFP RFN VDD VSS
xiqcore GIP GIN GQP GQN MODE VTAIL LOGIP LOGIN LOGQP LOGQN RFP RFN VSS upmix_iqcore
xlodiv LO2P LO2N VTAIL LOGIP LOGIN LOGQP LOGQN VDD VSS upmix_lodiv
.ends upmix_iqdivcore
