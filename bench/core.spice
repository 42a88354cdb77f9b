* upmix core bench: the drawn core alone, IF 50 MHz from the IF amplifier's output, high mode then low mode

* supply, reference and mode
vdd vdd 0 {vdd}
iref vdd iref 50u
vmode modectl 0 pwl(0 {vdd} 295n {vdd} 296n 0)
rmode modectl mode 1k

* IF amplifier as a Thevenin source
* upmix_ifamp at tt shows 83.6 ohm per side at its inverter outputs (.ac at 50 MHz, a differential
* test current into OUTP and OUTN with the IF port on 50 ohm each side), and -30 dBm at the IF port
* gives 14.7 mV peak per side there. The coupling and gate bias are the ifamp's own kit devices.
* The tone rises over 100 ns as in the conversion bench, so it leaves the gate coupling uncharged.
bifp emfp 0 v = 14.7m * sin(2*pi*50meg*time) * (min(time/100n, 1) - sin(2*pi*min(time/100n, 1))/(2*pi))
bifn emfn 0 v = -14.7m * sin(2*pi*50meg*time) * (min(time/100n, 1) - sin(2*pi*min(time/100n, 1))/(2*pi))
routp emfp outp 83.6
routn emfn outn 83.6
xcp outp gp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn outn gn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrbp vbg gp 0 sky130_fd_pr__res_high_po w=0.69 l=86
xrbn vbg gn 0 sky130_fd_pr__res_high_po w=0.69 l=86

* LO 1900 MHz, as in the conversion bench
vlop loep 0 pwl(0 0 25p 0.4 238.1579p 0.4 288.1579p -0.4 501.3158p -0.4 526.3158p 0) r=0
vlon loen 0 pwl(0 0 25p -0.4 238.1579p -0.4 288.1579p 0.4 501.3158p 0.4 526.3158p 0) r=0
rlop loep lop 50
rlon loen lon 50

* PA driver load
cpap rfp 0 0.5p
cpan rfn 0 0.5p

.include ../spice/upmix_bias.spice
.include ../spice/upmix_core.spice
.include ../spice/upmix_lobias.spice
.include ../spice/upmix_tank.spice

xbias iref vtail vbg vpb vdd 0 upmix_bias
xdut gp gn mode vtail logp logn rfp rfn 0 upmix_core
xlobias lop lon logp logn vdd 0 upmix_lobias
xtank rfp rfn vdd 0 upmix_tank

* The gate coupling (72 ns) and the LO's kick on the gates settle as in the whole mixer, so the
* windows of the conversion bench hold.
.control
set num_threads=1
save v(emfp) v(emfn) v(rfp) v(rfn) i(vdd)
tran 5p 350n 240n 10p
let vif = v(emfp) - v(emfn)
let vrf = v(rfp) - v(rfn)
let idd = -i(vdd)
linearize vif vrf idd
set wr_singlescale
set wr_vecnames
wrdata conversion.dat vif vrf idd
.endc
.end
