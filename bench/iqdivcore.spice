* upmix I/Q core on its LO divider: quadrature at the quad gates, IF 50 MHz in quadrature from the IF amplifiers' outputs, high mode

* supply, reference and mode
vdd vdd 0 {vdd}
iref vdd iref 50u
vmode modectl 0 {vdd}
rmode modectl mode 1k

* IF amplifiers as Thevenin sources, as in the I/Q core bench
* The IF's Q leads its I by 90 degrees: I is sin(wIF t), Q is cos(wIF t). Both tones rise over
* 100 ns, so they leave the gate coupling uncharged.
bifip emfip 0 v = 14.7m * sin(2*pi*50meg*time) * (min(time/100n, 1) - sin(2*pi*min(time/100n, 1))/(2*pi))
bifin emfin 0 v = -14.7m * sin(2*pi*50meg*time) * (min(time/100n, 1) - sin(2*pi*min(time/100n, 1))/(2*pi))
bifqp emfqp 0 v = 14.7m * cos(2*pi*50meg*time) * (min(time/100n, 1) - sin(2*pi*min(time/100n, 1))/(2*pi))
bifqn emfqn 0 v = -14.7m * cos(2*pi*50meg*time) * (min(time/100n, 1) - sin(2*pi*min(time/100n, 1))/(2*pi))
routip emfip outip 83.6
routin emfin outin 83.6
routqp emfqp outqp 83.6
routqn emfqn outqn 83.6
xcip outip gip sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcin outin gin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcqp outqp gqp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcqn outqn gqn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrbip vbg gip 0 sky130_fd_pr__res_high_po w=0.69 l=86
xrbin vbg gin 0 sky130_fd_pr__res_high_po w=0.69 l=86
xrbqp vbg gqp 0 sky130_fd_pr__res_high_po w=0.69 l=86
xrbqn vbg gqn 0 sky130_fd_pr__res_high_po w=0.69 l=86

* LO2 3800 MHz, 0.8 V peak-to-peak open circuit per side, 50 ps edges, from 50 ohm each side,
* starting at its mean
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

* The quadrature is read over 40 I periods from 100 ns, once both IF tones are up.
.control
set num_threads=1
save v(xdut.logip) v(xdut.login) v(xdut.logqp) v(xdut.logqn)
tran 2p 122n 100n 10p
let vi = v(xdut.logip) - v(xdut.login)
let vq = v(xdut.logqp) - v(xdut.logqn)
linearize vi vq
set wr_singlescale
set wr_vecnames
wrdata gates.dat vi vq
.endc
.end
