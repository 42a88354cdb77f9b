* upmix I/Q core bench: the drawn I/Q core alone, IF 50 MHz in quadrature from the IF amplifiers' outputs, high mode

* supply, reference and mode
vdd vdd 0 {vdd}
iref vdd iref 50u
vmode modectl 0 {vdd}
rmode modectl mode 1k

* IF amplifiers as Thevenin sources, as in the core bench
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

* LO 1900 MHz in quadrature
* The LO's I leads its Q: the Q sources are the I sources a quarter period later.
vloip loiep 0 pwl(0 0 25p 0.4 238.1579p 0.4 288.1579p -0.4 501.3158p -0.4 526.3158p 0) r=0
vloin loien 0 pwl(0 0 25p -0.4 238.1579p -0.4 288.1579p 0.4 501.3158p 0.4 526.3158p 0) r=0
vloqp loqep 0 pwl(0 0 25p 0.4 238.1579p 0.4 288.1579p -0.4 501.3158p -0.4 526.3158p 0) r=0 td=131.5789p
vloqn loqen 0 pwl(0 0 25p -0.4 238.1579p -0.4 288.1579p 0.4 501.3158p 0.4 526.3158p 0) r=0 td=131.5789p
rloip loiep loip 50
rloin loien loin 50
rloqp loqep loqp 50
rloqn loqen loqn 50

* PA driver load
cpap rfp 0 0.5p
cpan rfn 0 0.5p

.include ../spice/upmix_bias.spice
.include ../spice/upmix_iqcore.spice
.include ../spice/upmix_lobias.spice
.include ../spice/upmix_iqtank.spice

xbias iref vtail vbg vpb vdd 0 upmix_bias
xdut gip gin gqp gqn mode vtail logip login logqp logqn rfp rfn 0 upmix_iqcore
xlobiasi loip loin logip login vdd 0 upmix_lobias
xlobiasq loqp loqn logqp logqn vdd 0 upmix_lobias
xtank rfp rfn vdd 0 upmix_iqtank

* The high-mode window of the I/Q conversion bench, 250 to 290 ns, holds whole periods of the IF,
* the image, the LO and the wanted sideband. The low mode is not run.
.control
set num_threads=1
save v(emfip) v(emfin) v(emfqp) v(emfqn) v(rfp) v(rfn) i(vdd)
tran 5p 290n 240n 10p
let vifi = v(emfip) - v(emfin)
let vifq = v(emfqp) - v(emfqn)
let vrf = v(rfp) - v(rfn)
let idd = -i(vdd)
linearize vifi vifq vrf idd
set wr_singlescale
set wr_vecnames
wrdata iqcore.dat vifi vifq vrf idd
.endc
.end
