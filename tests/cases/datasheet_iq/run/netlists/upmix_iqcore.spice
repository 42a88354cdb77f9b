* upmix_iqcore, extracted by the project
.subckt upmix_iqcore GIP GIN GQP GQN MODE VTAIL LOGIP LOGIN LOGQP LOGQN RFP RFN VSS
.ends upmix_iqcore
