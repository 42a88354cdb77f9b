* upmix flatness bench: IF tones at 50, 70 and 100 MHz, high mode then low mode

vdd vdd 0 {vdd}
iref vdd iref 50u
vmode modectl 0 pwl(0 {vdd} 300n {vdd} 301n 0)
rmode modectl mode 1k

* three IF tones at -30 dBm each; no third-order product lands on a tone of the 10 MHz grid
* They rise over 100 ns as in the conversion bench, so they leave the DC block and the gate
* coupling uncharged.
bifp ifep 0 v = 14.142m * (sin(2*pi*50meg*time) + sin(2*pi*70meg*time) + sin(2*pi*100meg*time)) * (min(time/100n, 1) - sin(2*pi*min(time/100n, 1))/(2*pi))
bifn ifen 0 v = -14.142m * (sin(2*pi*50meg*time) + sin(2*pi*70meg*time) + sin(2*pi*100meg*time)) * (min(time/100n, 1) - sin(2*pi*min(time/100n, 1))/(2*pi))
rifp ifep ifap 50
rifn ifen ifan 50
cifp ifap ifp 1n
cifn ifan ifn 1n

vlop loep 0 pwl(0 0 25p 0.4 238.1579p 0.4 288.1579p -0.4 501.3158p -0.4 526.3158p 0) r=0
vlon loen 0 pwl(0 0 25p -0.4 238.1579p -0.4 288.1579p 0.4 501.3158p 0.4 526.3158p 0) r=0
rlop loep lop 50
rlon loen lon 50

cpap rfp 0 0.5p
cpan rfn 0 0.5p

.include ../spice/upmix.spice

xdut ifp ifn lop lon mode iref rfp rfn vdd 0 upmix

* High-mode window 200 to 300 ns, once the LO's kick on the pair's gates has settled
* (bench/conversion.spice). MODE falls at 300 ns and the low-mode window opens 15 ns later,
* as in the conversion bench.
.control
set num_threads=1
save v(ifp) v(ifn) v(rfp) v(rfn)
tran 5p 415n 190n 10p
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
linearize vif vrf
set wr_singlescale
set wr_vecnames
wrdata flatness.dat vif vrf
.endc
.end
