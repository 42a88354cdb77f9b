* upmix_iq: the transmit I/Q pair, two mixer paths in quadrature sharing one bias and one tank
* Sideband: with the LO's I leading its Q, the IF's Q leads its I for the wanted LO + IF.

.include upmix_ifamp.spice
.include upmix_bias.spice
.include upmix_iqcore.spice
.include upmix_lobias.spice
.include upmix_iqtank.spice

.subckt upmix_iq IFIP IFIN IFQP IFQN LOIP LOIN LOQP LOQN MODE IREF RFP RFN VDD VSS
xbias IREF VTAIL VBG VPB VDD VSS upmix_bias $ one bias: two IF amplifier heads on VPB, four tails on VTAIL
xifampi IFIP IFIN GIP GIN VBG VPB VDD VSS upmix_ifamp
xifampq IFQP IFQN GQP GQN VBG VPB VDD VSS upmix_ifamp
xlobiasi LOIP LOIN LOGIP LOGIN VDD VSS upmix_lobias
xlobiasq LOQP LOQN LOGQP LOGQN VDD VSS upmix_lobias
xiqcore GIP GIN GQP GQN MODE VTAIL LOGIP LOGIN LOGQP LOGQN RFP RFN VSS upmix_iqcore
xtank RFP RFN VDD VSS upmix_iqtank
.ends upmix_iq
