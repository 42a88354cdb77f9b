* upmix IF port match bench: differential S11 against 100 ohm, both modes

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

.include ../spice/upmix.spice

xdut ifp ifn lop lon mode iref rfp rfn vdd 0 upmix

* The port current is read from the 50 ohm source resistor, so the DC block is outside the port.
.control
set num_threads=1
ac lin 51 50meg 100meg
let zin = (v(ifp) - v(ifn)) / ((v(ifep) - v(ifap)) / 50)
let s11 = db((zin - 100) / (zin + 100))
let worst = vecmax(s11)
echo "s11_high_db = $&worst"
set high = "$&worst"

alter vmode dc = 0
ac lin 51 50meg 100meg
let zin = (v(ifp) - v(ifn)) / ((v(ifep) - v(ifap)) / 50)
let s11 = db((zin - 100) / (zin + 100))
let worst = vecmax(s11)
echo "s11_low_db = $&worst"

* the worse mode, for the IF amplifier's own row
let high = $high
let worst = max(high, worst)
echo "s11_db = $&worst"
.endc
.end
