* upmix_iqdiv division bench: supply and IREF ramp from 0 V in 1 us with LO2 running from the start

* supply, reference and mode
vdd vdd 0 pwl(0 0 1u {vdd})
iref vdd iref pwl(0 0 1u 50u)
vmode modectl 0 pwl(0 0 1u {vdd})
rmode modectl mode 1k

* IF ports idle
vifip ifiep 0 0
vifin ifien 0 0
vifqp ifqep 0 0
vifqn ifqen 0 0
rifip ifiep ifiap 50
rifin ifien ifian 50
rifqp ifqep ifqap 50
rifqn ifqen ifqan 50
cifip ifiap ifip 1n
cifin ifian ifin 1n
cifqp ifqap ifqp 1n
cifqn ifqan ifqn 1n

* LO2 3800 MHz, 0.8 V peak-to-peak open circuit per side, 50 ps edges, from 50 ohm each side
vlo2p lo2ep 0 pwl(0 0 25p 0.4 106.579p 0.4 156.579p -0.4 238.158p -0.4 263.158p 0) r=0
vlo2n lo2en 0 pwl(0 0 25p -0.4 106.579p -0.4 156.579p 0.4 238.158p 0.4 263.158p 0) r=0
rlo2p lo2ep lo2p 50
rlo2n lo2en lo2n 50

cpap rfp 0 0.5p
cpan rfn 0 0.5p

.include ../spice/upmix_iqdiv.spice

xdut ifip ifin ifqp ifqn lo2p lo2n mode iref rfp rfn vdd 0 upmix_iqdiv

* The post script counts over 40 I periods from 1.000165 us, 165 ps after an LO2 rising crossing.
* The window's ends then lie at least 45 ps from every crossing of LO2, I (83 to 119 ps after
* LO2) and Q (213 to 251 ps) at the four corners, so each count is exact. The run goes on 0.8 ns
* past the window, so the last I crossing still finds its Q.
.control
set num_threads=1
save v(lo2p) v(lo2n) v(xdut.xiqdivcore.logip) v(xdut.xiqdivcore.login) v(xdut.xiqdivcore.logqp) v(xdut.xiqdivcore.logqn)
tran 2p 1.022u 1u 40p uic
let lo2 = v(lo2p) - v(lo2n)
let vi = v(xdut.xiqdivcore.logip) - v(xdut.xiqdivcore.login)
let vq = v(xdut.xiqdivcore.logqp) - v(xdut.xiqdivcore.logqn)
linearize lo2 vi vq
set wr_singlescale
set wr_vecnames
wrdata division.dat lo2 vi vq
.endc
.end
