* upmix_iq tank bench: centre and loaded Q of the tank with both quads in one LO state

* The whole pair runs with its LO for 20 ns, and the quad gate levels at a flat part are read.
vdd vdd 0 {vdd}
iref vdd iref 50u
vmode mode 0 {vdd}
rifip ifip 0 50
rifin ifin 0 50
rifqp ifqp 0 50
rifqn ifqn 0 50
vloip loiep 0 pwl(0 0 25p 0.4 238.1579p 0.4 288.1579p -0.4 501.3158p -0.4 526.3158p 0) r=0
vloin loien 0 pwl(0 0 25p -0.4 238.1579p -0.4 288.1579p 0.4 501.3158p 0.4 526.3158p 0) r=0
vloqp loqep 0 pwl(0 0 25p 0.4 238.1579p 0.4 288.1579p -0.4 501.3158p -0.4 526.3158p 0) r=0 td=131.5789p
vloqn loqen 0 pwl(0 0 25p -0.4 238.1579p -0.4 288.1579p 0.4 501.3158p 0.4 526.3158p 0) r=0 td=131.5789p
rloip loiep loip 50
rloin loien loin 50
rloqp loqep loqp 50
rloqn loqen loqn 50
cpap rfp 0 0.5p
cpan rfn 0 0.5p

.include ../spice/upmix_iq.spice

xdut ifip ifin ifqp ifqn loip loin loqp loqn mode iref rfp rfn vdd 0 upmix_iq

* Static copy with the quad gates held at those levels, because the LO coupling is open in .ac.
* The pair's gates sit at VBG, where the IF amplifiers' bias resistors hold them.
irefs vdd irefs 50u
xbias irefs vtails vbgs vpbs vdd 0 upmix_bias
xiqcore vbgs vbgs vbgs vbgs mode vtails logps logns logps logns rfps rfns 0 upmix_iqcore
vgatep logps 0 1.4
vgaten logns 0 1.0
xtank rfps rfns vdd 0 upmix_iqtank
cpaps rfps 0 0.5p
cpans rfns 0 0.5p
iinj rfns rfps dc 0 ac 1

* The loaded Q is the centre over the bandwidth between the half-power points, on a 1 MHz grid.
.control
set num_threads=1
tran 5p 20.4n 0 10p
meas tran gatehigh avg v(xdut.logip) from=19.52n to=19.69n
meas tran gatelow avg v(xdut.login) from=19.52n to=19.69n
set gatehigh = "$&gatehigh"
set gatelow = "$&gatelow"
alter vgatep dc = $gatehigh
alter vgaten dc = $gatelow
ac lin 1001 1500meg 2500meg
let f = real(frequency)
let z = mag(v(rfps) - v(rfns))
let peak = vecmax(z)
let centre = vecmax((z ge peak) * f)
let above = z ge (peak / sqrt(2))
let lower = vecmin(above * f + (1 - above) * 1e12)
let upper = vecmax(above * f)
let centre_mhz = centre / 1e6
let q_loaded = centre / (upper - lower)
echo "centre_mhz = $&centre_mhz"
echo "q_loaded = $&q_loaded"
echo "z_peak_ohm = $&peak"
.endc
.end
