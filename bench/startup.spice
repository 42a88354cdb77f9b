* upmix start-up bench: supply and reference ramp from 0 V in 1 us

* The DC values serve the operating point that sets the targets, and the ramps serve the transient.
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
iref vdd iref dc 50u pwl(0 0 1u 50u)
vmode modectl 0 dc {vdd} pwl(0 0 1u {vdd})
rmode modectl mode 1k

vifp ifep 0 0
vifn ifen 0 0
rifp ifep ifap 50
rifn ifen ifan 50
cifp ifap ifp 1n
cifn ifan ifn 1n

vlop loep 0 0
vlon loen 0 0
rlop loep lop 50
rlon loen lon 50

cpap rfp 0 0.5p
cpan rfn 0 0.5p

.include ../spice/upmix.spice

xdut ifp ifn lop lon mode iref rfp rfn vdd 0 upmix

* Every bias node and the supply current are held to the live operating point at full supply,
* not to the run's own end values, so a circuit that stays dead never settles. The supply
* reaches 90 percent at 900 ns. The run ends 2100 ns later, past the 2000 ns limit, so a node
* that never settles reads above it.
.control
set num_threads=1
set nodes = ( xdut.vtail xdut.vbg xdut.vpb xdut.xbias.master xdut.xbias.copy xdut.xbias.mirror xdut.xbias.gate xdut.xbias.replica xdut.xbias.shift xdut.xbias.degeneration xdut.xifamp.head ifp ifn xdut.xifamp.outp xdut.xifamp.outn xdut.gp xdut.gn xdut.logp xdut.logn xdut.xcore.sp xdut.xcore.sn xdut.xcore.dp xdut.xcore.dn rfp rfn )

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
