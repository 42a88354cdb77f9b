* upmix bias bench: a copy of one tail, fed from VTAIL with the whole mixer as the load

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

vlop loep 0 0
vlon loen 0 0
rlop loep lop 50
rlon loen lon 50

cpap rfp 0 0.5p
cpan rfn 0 0.5p

.include ../spice/upmix_ifamp.spice
.include ../spice/upmix_core.spice
.include ../spice/upmix_lobias.spice
.include ../spice/upmix_tank.spice

xdut iref vtail vbg vpb vdd 0 upmix_bias
xifamp ifp ifn gp gn vbg vpb vdd 0 upmix_ifamp
xcore gp gn mode vtail logp logn rfp rfn 0 upmix_core
xlobias lop lon logp logn vdd 0 upmix_lobias
xtank rfp rfn vdd 0 upmix_tank

* Tail copy
* Twenty tail units as XM3 in upmix_core, the drain held at 0.25 V where the pair's sources sit
xcopy copy vtail 0 0 sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=40 as=36.54 ad=34.8 ps=264.18 pd=251.6
vcopy copy 0 0.25

.control
set num_threads=1
op
let tail = -i(vcopy) * 1000
let gate = v(vtail)
echo "tail_ma = $&tail"
echo "vtail_v = $&gate"
.endc
.end
