* upmix noise bench: DSB noise figure estimate in each mode, from .noise at static LO states

vdd vdd 0 {vdd}

* LO levels: the whole mixer runs with its LO, and the quad gate levels at a flat part are read
iref vdd iref 50u
vlop loep 0 pwl(0 0 25p 0.4 238.1579p 0.4 288.1579p -0.4 501.3158p -0.4 526.3158p 0) r=0
vlon loen 0 pwl(0 0 25p -0.4 238.1579p -0.4 288.1579p 0.4 501.3158p 0.4 526.3158p 0) r=0
rlop loep lop 50
rlon loen lon 50
cpap rfp 0 0.5p
cpan rfn 0 0.5p
.include ../spice/upmix.spice

rlifp 0 lifap 50
rlifn 0 lifan 50
clifp lifap lifp 1n
clifn lifan lifn 1n
xdut lifp lifn lop lon vdd iref rfp rfn vdd 0 upmix

* Static copy: the same cells with the quad gates held at those levels, because the coupling
* capacitors of upmix_lobias are open in .noise. The quad output currents are sensed with
* 0 V sources ahead of the tank.
irefs vdd irefs 50u
vemf ifep ifen dc 0 ac 1
vcm ifen 0 0
rifp ifep ifap 50
rifn ifen ifan 50
cifp ifap ifps 1n
cifn ifan ifns 1n
xifamp ifps ifns gps gns vbgs vpbs vdd 0 upmix_ifamp
xbias irefs vtails vbgs vpbs vdd 0 upmix_bias
vmodes modes 0 {vdd}
xcore gps gns modes vtails logps logns rfcp rfcn 0 upmix_core
vgatep logps 0 1.4
vgaten logns 0 1.0
vsensep rfcp rfps 0
vsensen rfcn rfns 0
xtank rfps rfns vdd 0 upmix_tank
cpaps rfps 0 0.5p
cpans rfns 0 0.5p
hsensep sense1 0 vsensep 1
hsensen sense sense1 vsensen -1
iinj rfns rfps dc 0 ac 0

* DSB estimate, with T0 = 290 K for the source:
*   F = 1 + (Sin - 4kT*100)/(4k*T0*100) + 4kT*Re(Zdiff)/(4k*T0*100 * (2/pi)^2 * G^2 * |Zdiff/2|^2)
* Sin is the input-referred noise at 50 MHz in one static state (IF amplifier, bias, pair,
* tails and quad as cascode), G the differential current gain from the EMF at 50 MHz and Zdiff
* the loaded tank at 1950 MHz. Noise of the quad while it switches is left out.
* simulator temperature, for the thermal noise of the source as simulated
btemperature temperature 0 v = temper
rtemperature temperature 0 1k

.control
set num_threads=1
tran 5p 20.4n 0 10p
* flat part of LO period 37: LOGP high and LOGN low
meas tran gatehigh avg v(xdut.logp) from=19.52n to=19.69n
meas tran gatelow avg v(xdut.logn) from=19.52n to=19.69n
let kelvin = 273.15 + v(temperature)[length(time) - 1]
set gatehigh = "$&gatehigh"
set gatelow = "$&gatelow"
set kelvin = "$&kelvin"
echo "gate_high_v = $gatehigh"
echo "gate_low_v = $gatelow"
set boltzmann = 1.380649e-23
* high mode first, with MODE at the supply as the bench starts
set mode = high
foreach low 0 1
  if $low = 1
    alter vmodes dc = 0
    set mode = low
  end
  set worst = -1000

  foreach state 1 2
    if $state = 1
      alter vgatep dc = $gatehigh
      alter vgaten dc = $gatelow
    else
      alter vgatep dc = $gatelow
      alter vgaten dc = $gatehigh
    end

    alter iinj ac = 0
    alter vemf ac = 1
    ac lin 1 50meg 50meg
    let gain = mag(v(sense))
    set gain = "$&gain"

    alter vemf ac = 0
    alter iinj ac = 1
    ac lin 1 1950meg 1950meg
    let zreal = real(v(rfps) - v(rfns))
    let zside = mag(v(rfps) - v(rfns)) / 2
    set zreal = "$&zreal"
    set zside = "$&zside"

    alter iinj ac = 0
    alter vemf ac = 1
    noise v(sense) vemf lin 1 50meg 50meg
    let source = 4 * $boltzmann * 290 * 100
    let fconv = 1 + (inoise_spectrum^2 - 4 * $boltzmann * $kelvin * 100) / source
    let ftank = 4 * $boltzmann * $kelvin * $zreal / (source * (2 / pi)^2 * $gain^2 * $zside^2)
    let nf = 10 * log10(fconv + ftank)
    let nfconv = 10 * log10(fconv)
    echo "nf_{$mode}_state{$state}_db = $&nf"
    echo "nf_{$mode}_state{$state}_conv_db = $&nfconv"
    if nf > $worst
      set worst = "$&nf"
    end
  end
  echo "nf_dsb_{$mode}_db = $worst"
end
.endc
.end
