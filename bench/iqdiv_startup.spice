* upmix_iqdiv start-up bench: supply and reference ramp from 0 V in 1 us, LO2 still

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

vlo2p lo2ep 0 0
vlo2n lo2en 0 0
rlo2p lo2ep lo2p 50
rlo2n lo2en lo2n 50

cpap rfp 0 0.5p
cpan rfn 0 0.5p

.include ../spice/upmix_iqdiv.spice

xdut ifip ifin ifqp ifqn lo2p lo2n mode iref rfp rfn vdd 0 upmix_iqdiv

* Only the bias nodes are held within 2 percent of the live operating point. With LO2 still the
* divider latches or runs at its own frequency, so its outputs, the quads behind them and the
* supply current never settle to that point; the division bench judges the divider instead.
* The supply current is read at the operating point, so a bias that rests dead draws too little.
.control
set num_threads=1
set nodes = ( xdut.vtail xdut.vbg xdut.vpb xdut.xbias.master xdut.xbias.copy xdut.xbias.mirror xdut.xbias.gate xdut.xbias.replica xdut.xbias.shift xdut.xbias.degeneration xdut.xifampi.head xdut.xifampq.head )

op
let current = -i(vdd)
set targets = ( "$&current" )
foreach node $nodes
  let level = v($node)
  set targets = ( $targets "$&level" )
end

tran 1n 3u uic
let late = 0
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
