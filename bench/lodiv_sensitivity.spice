* upmix_lodiv sensitivity bench: the divider on its own load, LO2 3800 MHz at 0.8 V peak-to-peak each side
* scripts/lodiv_sensitivity.tcl rewrites the LO2 sources and the transient for each point of the curve.

* supply, reference and mode
vdd vdd 0 {vdd}
iref vdd iref 50u
vmode modectl 0 {vdd}
rmode modectl mode 1k

* IF gates at their bias, no tone
* The pair conducts as in the pair's benches, so the quads carry their tail current and load the
* divider's buffers with their working gate capacitance.
routip outip 0 83.6
routin outin 0 83.6
routqp outqp 0 83.6
routqn outqn 0 83.6
xcip outip gip sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin outin gin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcqp outqp gqp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcqn outqn gqn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrbip vbg gip 0 sky130_fd_pr__res_high_po w=0.69 l=86
xrbin vbg gin 0 sky130_fd_pr__res_high_po w=0.69 l=86
xrbqp vbg gqp 0 sky130_fd_pr__res_high_po w=0.69 l=86
xrbqn vbg gqn 0 sky130_fd_pr__res_high_po w=0.69 l=86

* LO2 from 50 ohm each side, both sources starting at their mean
vlo2p lo2ep 0 pwl(0 0 25p 0.4 106.579p 0.4 156.579p -0.4 238.158p -0.4 263.158p 0) r=0
vlo2n lo2en 0 pwl(0 0 25p -0.4 106.579p -0.4 156.579p 0.4 238.158p 0.4 263.158p 0) r=0
rlo2p lo2ep lo2p 50
rlo2n lo2en lo2n 50

* PA driver load
cpap rfp 0 0.5p
cpan rfn 0 0.5p

.include ../spice/upmix_bias.spice
.include ../spice/upmix_iqdivcore.spice
.include ../spice/upmix_iqtank.spice

xbias iref vtail vbg vpb vdd 0 upmix_bias
xdut gip gin gqp gqn mode vtail lo2p lo2n rfp rfn vdd 0 upmix_iqdivcore
xtank rfp rfn vdd 0 upmix_iqtank

* 96 LO2 periods to lock, then 32 counted
.control
set num_threads=1
save v(lo2p) v(lo2n) v(xdut.logip) v(xdut.login) v(xdut.logqp) v(xdut.logqn)
tran 5p 33.6842n 25n 10.5263p
let lo2 = v(lo2p) - v(lo2n)
let vi = v(xdut.logip) - v(xdut.login)
let vq = v(xdut.logqp) - v(xdut.logqn)
linearize lo2 vi vq
set wr_singlescale
set wr_vecnames
wrdata lodiv_sensitivity.dat lo2 vi vq
.endc
.end
