* upmix LO divider bench: the quad gates' swing, levels, duty and quadrature with the I/Q core as the load

* supply, reference and mode
vdd vdd 0 {vdd}
iref vdd iref 50u
vmode modectl 0 {vdd}
rmode modectl mode 1k

* LO2 3800 MHz, 0.8 V peak-to-peak open circuit per side, 50 ps edges, from 50 ohm each side,
* starting at its mean
vlo2p lo2ep 0 pwl(0 0 25p 0.4 106.579p 0.4 156.579p -0.4 238.158p -0.4 263.158p 0) r=0
vlo2n lo2en 0 pwl(0 0 25p -0.4 106.579p -0.4 156.579p 0.4 238.158p 0.4 263.158p 0) r=0
rlo2p lo2ep lo2p 50
rlo2n lo2en lo2n 50

cpap rfp 0 0.5p
cpan rfn 0 0.5p

.include ../spice/upmix_bias.spice
.include ../spice/upmix_iqcore.spice
.include ../spice/upmix_iqtank.spice

* IF idle: the pair's gates sit at VBG.
xdut lo2p lo2n vtail logip login logqp logqn vdd 0 upmix_lodiv
xbias iref vtail vbg vpb vdd 0 upmix_bias
xiqcore vbg vbg vbg vbg mode vtail logip login logqp logqn rfp rfn 0 upmix_iqcore
xtank rfp rfn vdd 0 upmix_iqtank

* Levels over 20 I periods from 10 ns, once the LO2 coupling has settled
.control
set num_threads=1
save v(vdd) v(logip) v(login) v(logqp) v(logqn)
tran 2p 21n 10n 10p
meas tran ip_top max v(logip) from=10n to=20.526316n
meas tran ip_bottom min v(logip) from=10n to=20.526316n
meas tran ip_mean avg v(logip) from=10n to=20.526316n
meas tran in_top max v(login) from=10n to=20.526316n
meas tran in_bottom min v(login) from=10n to=20.526316n
meas tran in_mean avg v(login) from=10n to=20.526316n
meas tran qp_top max v(logqp) from=10n to=20.526316n
meas tran qp_bottom min v(logqp) from=10n to=20.526316n
meas tran qp_mean avg v(logqp) from=10n to=20.526316n
meas tran qn_top max v(logqn) from=10n to=20.526316n
meas tran qn_bottom min v(logqn) from=10n to=20.526316n
meas tran qn_mean avg v(logqn) from=10n to=20.526316n
let swing = min(min(ip_top - ip_bottom, in_top - in_bottom), min(qp_top - qp_bottom, qn_top - qn_bottom))
let high = max(max(ip_top, in_top), max(qp_top, qn_top))
let mean = min(min(ip_mean, in_mean), min(qp_mean, qn_mean))
let mean_over_vdd = mean / v(vdd)[0]
echo "swing_v = $&swing"
echo "gate_high_v = $&high"
echo "gate_mean_v = $&mean"
echo "mean_over_vdd = $&mean_over_vdd"

let vi = v(logip) - v(login)
let vq = v(logqp) - v(logqn)
linearize vi vq
set wr_singlescale
set wr_vecnames
wrdata gates.dat vi vq
.endc
.end
