* upmix_iq tank bench: differential impedance across RFP/RFN with both cores biased and the LO idle

vdd vdd 0 {vdd}
iref vdd iref 50u
vmode mode 0 {vdd}

* IF ports terminated, LO idle at its mean
rifip ifip 0 50
rifin ifin 0 50
rifqp ifqp 0 50
rifqn ifqn 0 50
rloip loip 0 50
rloin loin 0 50
rloqp loqp 0 50
rloqn loqn 0 50

* PA driver load
cpap rfp 0 0.5p
cpan rfn 0 0.5p

* 1 A differential test current
iinj rfn rfp dc 0 ac 1

.include ../spice/upmix_iq.spice

xdut ifip ifin ifqp ifqn loip loin loqp loqn mode iref rfp rfn vdd 0 upmix_iq

* The loaded Q is the centre over the bandwidth between the half-power points, on a 1 MHz grid.
.control
set num_threads=1
ac lin 1001 1500meg 2500meg
let f = real(frequency)
let z = mag(v(rfp) - v(rfn))
let peak = vecmax(z)
let centre = vecmax((z ge peak) * f)
let above = z ge (peak / sqrt(2))
let lower = vecmin(above * f + (1 - above) * 1e12)
let upper = vecmax(above * f)
let centre_mhz = centre / 1e6
let q_loaded = centre / (upper - lower)
let z_peak = peak
echo "centre_mhz = $&centre_mhz"
echo "q_loaded = $&q_loaded"
echo "z_peak_ohm = $&z_peak"
.endc
.end
