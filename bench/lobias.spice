* upmix LO bias bench: the quad gates' DC level and the LO swing that reaches them, with the core as the load

vdd vdd 0 {vdd}
iref vdd iref 50u
vmode modectl 0 {vdd}
rmode modectl mode 1k

* IF idle
vgp gp 0 0
vgn gn 0 0

* LO from 50 ohm each side
vlop loep 0 dc 0 ac 0.5
vlon loen 0 dc 0 ac 0.5 180
rlop loep lop 50
rlon loen lon 50

cpap rfp 0 0.5p
cpan rfn 0 0.5p

.include ../spice/upmix_bias.spice
.include ../spice/upmix_core.spice
.include ../spice/upmix_tank.spice

xdut lop lon logp logn vdd 0 upmix_lobias
xbias iref vtail vbg vpb vdd 0 upmix_bias
xcore gp gn mode vtail logp logn rfp rfn 0 upmix_core
xtank rfp rfn vdd 0 upmix_tank

* The swing is the gates' differential voltage over the LO port's at 1900 MHz, so the 50 ohm
* source does not enter it. The gates see the quad at the LO crossing.
.control
set num_threads=1
op
let gate = v(logp)
let level = v(logp) / v(vdd)
echo "gate_dc_v = $&gate"
echo "gate_level = $&level"

ac lin 1 1900meg 1900meg
let swing = abs((v(logp) - v(logn)) / (v(lop) - v(lon)))
echo "swing_ratio = $&swing"
.endc
.end
