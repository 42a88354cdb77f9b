* upmix_iqdiv: the transmit I/Q pair on one LO port at twice the LO frequency
* The divider's master latch drives the I quad and its slave the Q quad, so the LO's I leads its Q,
* and the IF's Q leads its I for the wanted LO + IF, as in upmix_iq.

.include upmix_ifamp.spice
.include upmix_bias.spice
.include upmix_iqdivcore.spice
.include upmix_iqtank.spice

.subckt upmix_iqdiv IFIP IFIN IFQP IFQN LO2P LO2N MODE IREF RFP RFN VDD VSS
xbias IREF VTAIL VBG VPB VDD VSS upmix_bias $ one bias: two IF amplifier heads on VPB, the four core tails and the divider's on VTAIL
xifampi IFIP IFIN GIP GIN VBG VPB VDD VSS upmix_ifamp
xifampq IFQP IFQN GQP GQN VBG VPB VDD VSS upmix_ifamp
xiqdivcore GIP GIN GQP GQN MODE VTAIL LO2P LO2N RFP RFN VDD VSS upmix_iqdivcore
xtank RFP RFN VDD VSS upmix_iqtank
.ends upmix_iqdiv
