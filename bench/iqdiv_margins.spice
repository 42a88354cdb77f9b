* upmix_iqdiv margins bench: saturation margins of the I path at the LO crossing, high mode

vdd vdd 0 {vdd}
iref vdd iref 50u
vmode modectl 0 {vdd}
rmode modectl mode 1k

rifip ifip 0 50
rifin ifin 0 50
rifqp ifqp 0 50
rifqn ifqn 0 50

* LO2 idle at its mean. The latches then rest balanced, so each buffer holds its gates at the
* mean of their swing, which is the LO crossing where the pair's drains sit lowest.
vlo2p lo2ep 0 0
vlo2n lo2en 0 0
rlo2p lo2ep lo2p 50
rlo2n lo2en lo2n 50

cpap rfp 0 0.5p
cpan rfn 0 0.5p

.include ../spice/upmix_iqdiv.spice

xdut ifip ifin ifqp ifqn lo2p lo2n mode iref rfp rfn vdd 0 upmix_iqdiv

* Run with --schematic. The figures read device parameters by instance name, and an extracted
* netlist renumbers its devices.
.control
set num_threads=1
op

* margins in mV, Vds less Vdsat
foreach device m1 m2 m3 m4 m5 m6 m7 m8
  let vds = @m.xdut.xiqdivcore.xiqcore.xcorei.x{$device}.msky130_fd_pr__nfet_01v8[vds]
  let vdsat = @m.xdut.xiqdivcore.xiqcore.xcorei.x{$device}.msky130_fd_pr__nfet_01v8[vdsat]
  let margin = (vds - vdsat) * 1e3
  echo "{$device}_margin_mv = $&margin"
end

* quad gates and drains
let level = v(xdut.xiqdivcore.logip)
echo "gate_v = $&level"
let level = v(xdut.xiqdivcore.xiqcore.xcorei.dp)
echo "dp_v = $&level"
.endc
.end
