* upmix_iqdiv flatness bench: IF tones at 50, 70 and 100 MHz on each IF port, high mode
* The tones sit on a 10 MHz grid where no third-order product lands on a wanted sideband or an image.

vdd vdd 0 {vdd}
iref vdd iref 50u
vmode mode 0 {vdd}

* Each tone at -30 dBm, the IF's Q leading its I by 90 degrees; the tones rise over 100 ns as in
* the conversion bench.
bifip ifiep 0 v = 14.142m * (sin(2*pi*50meg*time) + sin(2*pi*70meg*time) + sin(2*pi*100meg*time)) * (min(time/100n, 1) - sin(2*pi*min(time/100n, 1))/(2*pi))
bifin ifien 0 v = -14.142m * (sin(2*pi*50meg*time) + sin(2*pi*70meg*time) + sin(2*pi*100meg*time)) * (min(time/100n, 1) - sin(2*pi*min(time/100n, 1))/(2*pi))
bifqp ifqep 0 v = 14.142m * (cos(2*pi*50meg*time) + cos(2*pi*70meg*time) + cos(2*pi*100meg*time)) * (min(time/100n, 1) - sin(2*pi*min(time/100n, 1))/(2*pi))
bifqn ifqen 0 v = -14.142m * (cos(2*pi*50meg*time) + cos(2*pi*70meg*time) + cos(2*pi*100meg*time)) * (min(time/100n, 1) - sin(2*pi*min(time/100n, 1))/(2*pi))
rifip ifiep ifiap 50
rifin ifien ifian 50
rifqp ifqep ifqap 50
rifqn ifqen ifqan 50
cifip ifiap ifip 1n
cifin ifian ifin 1n
cifqp ifqap ifqp 1n
cifqn ifqan ifqn 1n

* LO2 3800 MHz, 0.8 V peak-to-peak open circuit per side, 50 ps edges, from 50 ohm each side,
* starting at its mean
vlo2p lo2ep 0 pwl(0 0 25p 0.4 106.579p 0.4 156.579p -0.4 238.158p -0.4 263.158p 0) r=0
vlo2n lo2en 0 pwl(0 0 25p -0.4 106.579p -0.4 156.579p 0.4 238.158p 0.4 263.158p 0) r=0
rlo2p lo2ep lo2p 50
rlo2n lo2en lo2n 50

cpap rfp 0 0.5p
cpan rfn 0 0.5p

.include ../spice/upmix_iqdiv.spice

xdut ifip ifin ifqp ifqn lo2p lo2n mode iref rfp rfn vdd 0 upmix_iqdiv

* Window 200 to 300 ns, once the LO's kick on the pair's gates has settled (mixer's flatness bench)
.control
set num_threads=1
save v(ifip) v(ifin) v(rfp) v(rfn)
tran 5p 300n 190n 10p
let vifi = v(ifip) - v(ifin)
let vrf = v(rfp) - v(rfn)
linearize vifi vrf
set wr_singlescale
set wr_vecnames
wrdata iq_flatness.dat vifi vrf
.endc
.end
