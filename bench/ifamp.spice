* upmix IF amplifier match bench: differential S11 against 100 ohm with the mixer as its load

vdd vdd 0 {vdd}
iref vdd iref 50u
vmode modectl 0 {vdd}
rmode modectl mode 1k

vifp ifep 0 dc 0 ac 0.5
vifn ifen 0 dc 0 ac 0.5 180
rifp ifep ifap 50
rifn ifen ifan 50
cifp ifap ifp 1n
cifn ifan ifn 1n

* LO idle at its mean
vlop loep 0 0
vlon loen 0 0
rlop loep lop 50
rlon loen lon 50

cpap rfp 0 0.5p
cpan rfn 0 0.5p

.include ../spice/upmix_bias.spice
.include ../spice/upmix_core.spice
.include ../spice/upmix_lobias.spice
.include ../spice/upmix_tank.spice

xdut ifp ifn gp gn vbg vpb vdd 0 upmix_ifamp
xbias iref vtail vbg vpb vdd 0 upmix_bias
xcore gp gn mode vtail logp logn rfp rfn 0 upmix_core
xlobias lop lon logp logn vdd 0 upmix_lobias
xtank rfp rfn vdd 0 upmix_tank

* The port current is read from the 50 ohm source resistor, so the DC block is outside the port.
* The worse of the two modes is printed.
.control
set num_threads=1
ac lin 51 50meg 100meg
let zin = (v(ifp) - v(ifn)) / ((v(ifep) - v(ifap)) / 50)
let s11 = db((zin - 100) / (zin + 100))
let high = vecmax(s11)
set high = "$&high"

alter vmode dc = 0
ac lin 51 50meg 100meg
let zin = (v(ifp) - v(ifn)) / ((v(ifep) - v(ifap)) / 50)
let s11 = db((zin - 100) / (zin + 100))
let low = vecmax(s11)

let high = $high
let worst = max(high, low)
echo "s11_high_db = $&high"
echo "s11_low_db = $&low"
echo "s11_db = $&worst"
.endc
.end
