* upmix I/Q core: the I path's and the Q path's cores, drawn mirror-symmetric about the centre line
* Both cores drive the one RF pair, so the tank adds their currents. They share MODE, VTAIL and VSS.

.include upmix_core.spice

.subckt upmix_iqcore GIP GIN GQP GQN MODE VTAIL LOGIP LOGIN LOGQP LOGQN RFP RFN VSS
xcorei GIP GIN MODE VTAIL LOGIP LOGIN RFP RFN VSS upmix_core $ I path, left of the centre line
xcoreq GQP GQN MODE VTAIL LOGQP LOGQN RFP RFN VSS upmix_core $ Q path, the I core mirrored
.ends upmix_iqcore
