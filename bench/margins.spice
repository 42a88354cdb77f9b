* upmix core margins bench: saturation margins at the LO crossing, high mode

vdd vdd 0 {vdd}
iref vdd iref 50u
vmode modectl 0 {vdd}
rmode modectl mode 1k

vifp ifep 0 0
vifn ifen 0 0
rifp ifep ifap 50
rifn ifen ifan 50
cifp ifap ifp 1n
cifn ifan ifn 1n

* LO idle at its mean, which is the crossing: both quad halves share the current and the
* pair's drains sit lowest
vlop loep 0 0
vlon loen 0 0
rlop loep lop 50
rlon loen lon 50

cpap rfp 0 0.5p
cpan rfn 0 0.5p

.include ../spice/upmix.spice

xdut ifp ifn lop lon mode iref rfp rfn vdd 0 upmix

* Run with --schematic. The figures read device parameters by instance name, and an extracted
* netlist renumbers its devices.
.control
set num_threads=1
op

* margins in mV, Vds less Vdsat
foreach device m1 m2 m3 m4 m5 m6 m7 m8
  let vds = @m.xdut.xcore.x{$device}.msky130_fd_pr__nfet_01v8[vds]
  let vdsat = @m.xdut.xcore.x{$device}.msky130_fd_pr__nfet_01v8[vdsat]
  let margin = (vds - vdsat) * 1e3
  echo "{$device}_margin_mv = $&margin"
end

* tails and their master
let tail = @m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8[id] * 1e3
echo "m3_id_ma = $&tail"
let tail = @m.xdut.xcore.xm4.msky130_fd_pr__nfet_01v8[id] * 1e3
echo "m4_id_ma = $&tail"
let level = v(xdut.xcore.sp)
echo "sp_v = $&level"
let level = v(xdut.xcore.sn)
echo "sn_v = $&level"
let level = v(xdut.vtail)
echo "vtail_v = $&level"
let level = @m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[vds]
echo "master_vds_v = $&level"
.endc
.end
