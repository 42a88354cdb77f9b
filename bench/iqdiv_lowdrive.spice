* upmix_iqdiv low-drive bench: IF 50 MHz at -30 dBm on each IF port, LO2 3800 MHz 6 dB under nominal,
* high mode then low mode; wanted sideband 1950 MHz (LO + IF), image 1850 MHz (LO - IF)

* supply, reference and mode
vdd vdd 0 {vdd}
iref vdd iref 50u
vmode modectl 0 pwl(0 {vdd} 295n {vdd} 296n 0)
rmode modectl mode 1k

* IF sources, two 100 ohm differential ports, -30 dBm available on each
* The IF's Q leads its I by 90 degrees: I is sin(wIF t), Q is cos(wIF t). Each tone rises over its
* first 100 ns as the integral of a Hann window, as in the mixer's conversion bench, so its start
* leaves almost no charge on the DC blocks and the gate coupling.
bifip ifiep 0 v = 14.142m * sin(2*pi*50meg*time) * (min(time/100n, 1) - sin(2*pi*min(time/100n, 1))/(2*pi))
bifin ifien 0 v = -14.142m * sin(2*pi*50meg*time) * (min(time/100n, 1) - sin(2*pi*min(time/100n, 1))/(2*pi))
bifqp ifqep 0 v = 14.142m * cos(2*pi*50meg*time) * (min(time/100n, 1) - sin(2*pi*min(time/100n, 1))/(2*pi))
bifqn ifqen 0 v = -14.142m * cos(2*pi*50meg*time) * (min(time/100n, 1) - sin(2*pi*min(time/100n, 1))/(2*pi))
rifip ifiep ifiap 50
rifin ifien ifian 50
rifqp ifqep ifqap 50
rifqn ifqen ifqan 50
cifip ifiap ifip 1n
cifin ifian ifin 1n
cifqp ifqap ifqp 1n
cifqn ifqan ifqn 1n

* LO2 3800 MHz, 0.4 V peak-to-peak open circuit per side, 50 ps edges, from 50 ohm each side
* Both sources start at their mean, so the coupling starts centred.
vlo2p lo2ep 0 pwl(0 0 25p 0.2 106.579p 0.2 156.579p -0.2 238.158p -0.2 263.158p 0) r=0
vlo2n lo2en 0 pwl(0 0 25p -0.2 106.579p -0.2 156.579p 0.2 238.158p 0.2 263.158p 0) r=0
rlo2p lo2ep lo2p 50
rlo2n lo2en lo2n 50

* PA driver load
cpap rfp 0 0.5p
cpan rfn 0 0.5p

.include ../spice/upmix_iqdiv.spice

xdut ifip ifin ifqp ifqn lo2p lo2n mode iref rfp rfn vdd 0 upmix_iqdiv

* Timing as in the mixer's conversion bench: the high-mode window opens at 250 ns, MODE falls at
* 295 ns and the low-mode window opens at 310 ns. Each 40 ns window holds whole periods of the IF
* (2), the image (74), the LO (76) and the wanted sideband (78).
.control
set num_threads=1
save v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn) i(vdd)
tran 5p 350n 240n 10p
let vifi = v(ifip) - v(ifin)
let vifq = v(ifqp) - v(ifqn)
let vrf = v(rfp) - v(rfn)
let idd = -i(vdd)
linearize vifi vifq vrf idd
set wr_singlescale
set wr_vecnames
wrdata iq_conversion.dat vifi vifq vrf idd
.endc
.end
