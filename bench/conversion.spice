* upmix conversion bench: IF 50 MHz at -30 dBm, LO 1900 MHz, high mode then low mode

* supply, reference and mode
vdd vdd 0 {vdd}
iref vdd iref 50u
vmode modectl 0 pwl(0 {vdd} 295n {vdd} 296n 0)
rmode modectl mode 1k

* IF source, 100 ohm differential, -30 dBm available
* The tone's amplitude rises over its first 100 ns as the integral of a Hann window, so its start
* leaves almost no charge on the 1 nF DC block and the gate coupling. Switched on at full amplitude,
* it would leave them an offset of about 3 percent of the tone, which decays over 100 ns and which
* the quad commutates to the LO frequency at the output.
bifp ifep 0 v = 14.142m * sin(2*pi*50meg*time) * (min(time/100n, 1) - sin(2*pi*min(time/100n, 1))/(2*pi))
bifn ifen 0 v = -14.142m * sin(2*pi*50meg*time) * (min(time/100n, 1) - sin(2*pi*min(time/100n, 1))/(2*pi))
rifp ifep ifap 50
rifn ifen ifan 50
cifp ifap ifp 1n
cifn ifan ifn 1n

* LO 1900 MHz, 0.8 V peak-to-peak open circuit per side, 50 ps edges
* Each source starts at its mean, because a source that starts at a flat level would leave the
* on-chip coupling charged off centre.
vlop loep 0 pwl(0 0 25p 0.4 238.1579p 0.4 288.1579p -0.4 501.3158p -0.4 526.3158p 0) r=0
vlon loen 0 pwl(0 0 25p -0.4 238.1579p -0.4 288.1579p 0.4 501.3158p 0.4 526.3158p 0) r=0
rlop loep lop 50
rlon loen lon 50

* PA driver load
cpap rfp 0 0.5p
cpan rfn 0 0.5p

.include ../spice/upmix.spice

xdut ifp ifn lop lon mode iref rfp rfn vdd 0 upmix

* When the LO starts, the quad's sources rise by 0.25 V and the pair's gates move by about 4 mV in
* common mode, which settles through the gate bias with a time constant near 110 ns. It moves the
* supply current too, so the high-mode window opens at 250 ns, when that current is within
* 0.003 percent of its final value. MODE falls at 295 ns. Gain and supply current settle within
* 10 ns of the mode change, so the low-mode window opens at 310 ns.
.control
set num_threads=1
save v(ifp) v(ifn) v(rfp) v(rfn) i(vdd)
tran 5p 350n 240n 10p
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
let idd = -i(vdd)
linearize vif vrf idd
set wr_singlescale
set wr_vecnames
wrdata conversion.dat vif vrf idd
.endc
.end
