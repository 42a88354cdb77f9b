* upmix_iqdiv IF port match bench: differential S11 of each IF port against 100 ohm, both modes

vdd vdd 0 {vdd}
iref vdd iref 50u
* MODE is VDD times the level of vselect, which the control block moves between 1 and 0.
vselect select 0 1
bmode modectl 0 v = {vdd} * v(select)
rmode modectl mode 1k

* The I port is driven and the Q port terminated in its 100 ohm, then the other way round.
vifip ifiep 0 dc 0 ac 0.5
vifin ifien 0 dc 0 ac 0.5 180
vifqp ifqep 0 dc 0 ac 0
vifqn ifqen 0 dc 0 ac 0
rifip ifiep ifiap 50
rifin ifien ifian 50
rifqp ifqep ifqap 50
rifqn ifqen ifqan 50
cifip ifiap ifip 1n
cifin ifian ifin 1n
cifqp ifqap ifqp 1n
cifqn ifqan ifqn 1n

* LO2 idle at its mean
vlo2p lo2ep 0 0
vlo2n lo2en 0 0
rlo2p lo2ep lo2p 50
rlo2n lo2en lo2n 50

cpap rfp 0 0.5p
cpan rfn 0 0.5p

.include ../spice/upmix_iqdiv.spice

xdut ifip ifin ifqp ifqn lo2p lo2n mode iref rfp rfn vdd 0 upmix_iqdiv

* The port current is read from the 50 ohm source resistor, so the DC block is outside the port.
.control
set num_threads=1

* I port, high mode then low mode
ac lin 51 50meg 100meg
let zin = (v(ifip) - v(ifin)) / ((v(ifiep) - v(ifiap)) / 50)
let worst = vecmax(db((zin - 100) / (zin + 100)))
set ihigh = "$&worst"
alter vselect dc = 0
ac lin 51 50meg 100meg
let zin = (v(ifip) - v(ifin)) / ((v(ifiep) - v(ifiap)) / 50)
let worst = vecmax(db((zin - 100) / (zin + 100)))
set ilow = "$&worst"

* Q port, low mode then high mode
alter vifip acmag = 0
alter vifin acmag = 0
alter vifqp acmag = 0.5
alter vifqn acmag = 0.5
alter vifqn acphase = 180
ac lin 51 50meg 100meg
let zin = (v(ifqp) - v(ifqn)) / ((v(ifqep) - v(ifqap)) / 50)
let worst = vecmax(db((zin - 100) / (zin + 100)))
set qlow = "$&worst"
alter vselect dc = 1
ac lin 51 50meg 100meg
let zin = (v(ifqp) - v(ifqn)) / ((v(ifqep) - v(ifqap)) / 50)
let worst = vecmax(db((zin - 100) / (zin + 100)))
set qhigh = "$&worst"

let ihigh = $ihigh
let ilow = $ilow
let qhigh = $qhigh
let qlow = $qlow
let s11_i = max(ihigh, ilow)
let s11_q = max(qhigh, qlow)
echo "s11_i_high_db = $&ihigh"
echo "s11_i_low_db = $&ilow"
echo "s11_q_high_db = $&qhigh"
echo "s11_q_low_db = $&qlow"
echo "s11_i_db = $&s11_i"
echo "s11_q_db = $&s11_q"
.endc
.end
