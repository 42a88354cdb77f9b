* upmix_iqdivcore, extracted by the project
.subckt upmix_iqdivcore GIP GIN GQP GQN MODE VTAIL LO2P LO2N RFP RFN VDD VSS
.ends upmix_iqdivcore
