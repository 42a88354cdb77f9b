* upmix_iq start-up bench: supply and reference ramp from 0 V in 1 us

* The DC values serve the operating point that sets the targets, and the ramps serve the transient.
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
iref vdd iref dc 50u pwl(0 0 1u 50u)
vmode modectl 0 dc {vdd} pwl(0 0 1u {vdd})
rmode modectl mode 1k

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

vloip loiep 0 0
vloin loien 0 0
vloqp loqep 0 0
vloqn loqen 0 0
rloip loiep loip 50
rloin loien loin 50
rloqp loqep loqp 50
rloqn loqen loqn 50

cpap rfp 0 0.5p
cpan rfn 0 0.5p

.include ../spice/upmix_iq.spice

xdut ifip ifin ifqp ifqn loip loin loqp loqn mode iref rfp rfn vdd 0 upmix_iq

* As the mixer's start-up bench: every bias node and the supply current are held to the live
* operating point at full supply, so a circuit that stays dead never settles. The one bias now
* loads two IF amplifier heads and four tails. The cores' inner nets are left out, because the
* drawn I/Q core is extracted flat; the nets around them are all held.
.control
set num_threads=1
set nodes = ( xdut.vtail xdut.vbg xdut.vpb xdut.xbias.master xdut.xbias.copy xdut.xbias.mirror xdut.xbias.gate xdut.xbias.replica xdut.xbias.shift xdut.xbias.degeneration xdut.xifampi.head xdut.xifampq.head ifip ifin ifqp ifqn xdut.xifampi.outp xdut.xifampi.outn xdut.xifampq.outp xdut.xifampq.outn xdut.gip xdut.gin xdut.gqp xdut.gqn xdut.logip xdut.login xdut.logqp xdut.logqn rfp rfn )

op
let current = -i(vdd)
set targets = ( "$&current" )
foreach node $nodes
  let level = v($node)
  set targets = ( $targets "$&level" )
end

tran 1n 3u uic
let supply = -i(vdd)
let late = vecmax((abs(supply - $targets[1]) gt 0.02 * abs($targets[1])) * time)
let index = 2
foreach node $nodes
  set target = $targets[$&index]
  let outside = vecmax((abs(v($node) - $target) gt 0.02 * abs($target)) * time)
  if outside > late
    let late = outside
  end
  let index = index + 1
end
let settle = (late - 0.9u) * 1e9
if settle < 0
  let settle = 0
end
let idd_ma = $targets[1] * 1e3
echo "settle_ns = $&settle"
echo "idd_ma = $&idd_ma"
.endc
.end
