Bench transients
================

The conversion, core and flatness benches are transients of the whole mixer
(or of the core with its neighbours) that start from the operating point with
the LO sources at their mean and the IF at zero. Their figures are read with
the DFT of scripts/tone.tcl in windows that hold whole periods of every tone,
so a window must open only once everything that the start disturbs has
settled. The start-up bench is a transient from a dead supply, and its figure
is the time the bias takes to settle. The CPU time of CI goes mostly into
these transients, so each runs no longer than its windows need.

What settles
------------

Two things are disturbed when a transient starts. The IF tone charges the
high-pass networks in its path, and the LO, by switching the quad, moves the
bias of the pair. The time constants below are those of the networks at tt;
the last column says how the benches deal with each.

=================================  =============  ===============  =========================
network                            time constant  disturbed by     handled by
=================================  =============  ===============  =========================
IF DC block, 1 nF and 100 ohm      100 ns         IF tone's start  tone rises over 100 ns
gate coupling, 1.8 pF and 40 kohm  72 ns          IF tone's start  tone rises over 100 ns
pair gates' common mode            about 110 ns   LO's start       window opens at 250 ns
LO coupling, common mode           about 50 ns    LO's start       window opens at 250 ns
LO coupling, differential          4 ns           LO's start       window opens at 250 ns
degeneration switch                under 10 ns    MODE edge        low window 15 ns after it
=================================  =============  ===============  =========================

A sine switched on at full amplitude leaves each high-pass network an offset
of about 1/(ωτ) of the tone, 3 percent for the DC block at 50 MHz, which then
decays with the network's time constant. The gain figures hardly notice it,
but the quad commutates a differential offset at the pair's gates to the LO
frequency, so the LO at the output reads it. In the old conversion bench at
tt, a 40 ns window at the start read 7.1 mV of LO at the output, and the
window at 500 ns still read 0.1016 mV against 0.0846 mV settled. The benches
now raise each IF tone's amplitude over its first 100 ns as
x - sin(2πx)/(2π), with x = t/100 ns, the integral of a Hann window. The
ramp has no step and no kink, so the tone holds almost nothing near DC and
leaves the DC block and the gate coupling uncharged. A calculation with two
ideal high-pass sections in cascade, of 50 to 130 ns each, puts the offset
left at 200 ns 270 to 760 times lower than with a tone switched on at once.

The LO cannot be ramped away in the same way. When it starts, the quad's
sources rise by about 0.25 V and the pair's gates move by about 4 mV in common
mode, which then returns through the gate bias with a time constant near
110 ns at tt. At 100 ns the supply current is still 0.45 uA and the LO at
the output 0.011 mV above their settled values, and this settling sets where
the high-mode window can open.

The table shows the high-mode figures in a 40 ns window opening at t0, in the
conversion bench's circuit with MODE held high and run to 800 ns, saving every
point (extracted core, commit 12f9c27, run outside the sign-off
configurations). The settled value is that of the window at 760 ns. The rows
with a full IF start are the same circuit with the tone switched on at full
amplitude, as the benches had it at 363fe6e, run to 1500 ns (settled value
at 1460 ns).

=========  ========  =======  =======  =======  ========
corner     IF start  t0 (ns)  cg (dB)  LO (mV)  IDD (mA)
=========  ========  =======  =======  =======  ========
tt         ramp      100      15.0034  0.0960   4.340682
tt         ramp      200      15.0026  0.0867   4.340422
tt         ramp      300      15.0022  0.0851   4.340308
tt         ramp      400      15.0021  0.0847   4.340261
tt         ramp      settled  15.0020  0.0846   4.340229
tt         full      100      14.9991  1.0949   4.340693
tt         full      200      15.0031  0.1697   4.340425
tt         full      500      15.0023  0.1016   4.340241
tt         full      settled  15.0020  0.0846   4.340227
ff_hot_lv  ramp      100      11.7379  0.0802   4.948576
ff_hot_lv  ramp      200      11.7374  0.0757   4.948210
ff_hot_lv  ramp      300      11.7372  0.0752   4.948085
ff_hot_lv  ramp      400      11.7371  0.0751   4.948044
ff_hot_lv  ramp      settled  11.7370  0.0751   4.948024
=========  ========  =======  =======  =======  ========

The gain is within 0.001 dB of its settled value from 200 ns on, so the
flatness window, which has no current or LO figure, opens there. The
conversion and core benches also print the change of supply current between
the modes, and the current drifts by less between two windows the later
they open. Their high-mode window opens at 250 ns, when the current is within
0.003 percent of its final value at both corners. A first cut with the
window at 200 ns moved the core bench's idd_change by 0.0041 points at
ff_hot_lv against the long form, too close to the 0.005 point tolerance, so
it was moved to 250 ns.

After MODE falls at 295 ns (the same circuit with the bench's own MODE
sequence, run to 800 ns), the low-mode gain is within 0.0002 dB of its settled
value from a window at 320 ns on, and the supply current is within 0.01 uA
of a run held in low mode from the start. The LO at the output gets a kick
of its own from the switch, about 0.002 mV at the window's start, which
decays with a time constant near 40 ns.

Timing of each bench
--------------------

======================  =====================  =====================  ===========================================================  ===========================================================
bench                   old tran line          new tran line          old windows                                                  new windows
======================  =====================  =====================  ===========================================================  ===========================================================
conversion, core        tran 5p 640n 480n 10p  tran 5p 350n 240n 10p  high 500 to 540 ns, MODE falls at 550 ns, low 600 to 640 ns  high 250 to 290 ns, MODE falls at 295 ns, low 310 to 350 ns
flatness                tran 5p 600n 490n 10p  tran 5p 415n 190n 10p  500 to 600 ns, high mode only                                high 200 to 300 ns, MODE falls at 300 ns, low 315 to 415 ns
startup                 tran 1n 4u uic         tran 1n 3u uic         settle from 900 ns                                           settle from 900 ns
model, conversion runs  tran 5p 640n 480n 10p  tran 5p 350n 240n 10p  as conversion                                                as conversion
noise                   tran 5p 20.4n 0 10p    tran 5p 20.4n 0 10p    19.52 to 19.69 ns                                            19.52 to 19.69 ns
======================  =====================  =====================  ===========================================================  ===========================================================

The start-up figure is the last time any bias node or the supply current is
more than 2 percent from its operating-point value, less 900 ns, where the
supply reaches 90 percent. The run must reach past 900 ns plus the 2000 ns
limit, so that a node that never settles reads above the limit. It now ends
at 3 us, 2100 ns after that point.

scripts/conversion.tcl and scripts/flatness.tcl hold the windows, and the
model bench's conversion runs take the conversion bench's circuit and the
same two windows. The datasheet curves follow the conversion bench too: their
high-mode window ends at 290 ns and is up to 100 ns long, so at 70 and 90 MHz
it opens at 190 ns. The curves were not rerun for this change, and the
datasheet's curves remain those of the run it names.

Figures before and after
------------------------

Each bench was run once in its long form (commit 363fe6e, from a copy of
that commit's files with the same build folder) and once in its short form
(commit 12f9c27), at tt (1.8 V, 27 C) and at the crossing ff_hot_lv (ff,
1.62 V, 85 C, low R and C). Both forms simulate the same netlists:
upmix_core is the merged extraction that ``make layout`` writes,
build/merged/upmix_core.spice, and the other cells are schematic. The tt runs
use signoff/upmix.toml (``--at vdd=1.8 --at temp=27``) and signoff/core.toml.
The ff_hot_lv runs of the conversion, flatness and start-up benches use
bench/crossings.toml. The core and model benches are not defined there, so
they ran from their own configurations at ff_cold with ``--at vdd=1.62 --at
temp=85``, which is the same crossing (ff_cold has low R and C). Every run was
``signoff sim ... --samples 0``. A second run of every bench at tt in both
forms printed the same figures to the last digit.

The tolerance is 0.02 dB for every gain and for the power, and 0.005
percentage points for idd_change_pct. For settle_ns it is 1 ns, the largest
time step of that run, because the figure is read off the run's own time
points, and idd_ma comes from the operating point, which the run's length
does not touch. The LO at the output needs its own tolerance. The long form
reads it up to 0.028 mV above its settled value, because of the IF tone's
start, so a tolerance of 0.02 dB (0.2 percent of a 0.06 to 0.1 mV figure)
would measure the long form's error rather than the short one's. We take
0.02 dB at 13 mV, the carrier leakage limit that the design review plans
(Review of the plan for the work beyond the specification), which is
0.03 mV, and we also compare both forms with the settled values. The
settled columns come from the runs of the bench's circuit held in one mode
for 800 ns, window 760 to 800 ns, with the ramped IF tone, read with the
conversion bench's own measurements.

Conversion bench (bench/conversion.spice, figures in the run's post.log):

==============  =======  ========  ==========  ==========  ==============  ===============  ==========  =================
figure          tt long  tt short  difference  tt settled  ff_hot_lv long  ff_hot_lv short  difference  ff_hot_lv settled
==============  =======  ========  ==========  ==========  ==============  ===============  ==========  =================
cg_high_db      15.0023  15.0024   +0.0001     15.0020     11.7373         11.7373          0           11.7370
cg_low_db       6.5545   6.5542    -0.0003     6.5538      4.4043          4.4039           -0.0004     4.4035
step_db         8.4478   8.4482    +0.0004     8.4482      7.3329          7.3334           +0.0005     7.3335
idd_change_pct  0.00401  0.00508   +0.00107    0.00365     0.00326         0.0043           +0.00104    0.00301
power_mw        7.8124   7.8126    +0.0002     7.8124      8.0158          8.016            +0.0002     8.0158
lo_high_mv      0.1016   0.0855    -0.0161     0.0846      0.0783          0.0753           -0.003      0.0751
lo_low_mv       0.0866   0.0616    -0.025      0.0589      0.0736          0.0601           -0.0135     0.0578
==============  =======  ========  ==========  ==========  ==============  ===============  ==========  =================

Core bench (bench/core.spice, signoff/core.toml):

==============  =======  ========  ==========  ==========  ==============  ===============  ==========  =================
figure          tt long  tt short  difference  tt settled  ff_hot_lv long  ff_hot_lv short  difference  ff_hot_lv settled
==============  =======  ========  ==========  ==========  ==============  ===============  ==========  =================
cg_high_db      8.4997   8.4996    -0.0001     8.4998      6.6987          6.6986           -0.0001     6.6987
cg_low_db       0.0483   0.0478    -0.0005     0.0478      -0.6319         -0.6325          -0.0006     -0.6326
step_db         8.4514   8.4518    +0.0004     8.4520      7.3306          7.3311           +0.0005     7.3313
idd_change_pct  0.00747  0.00957   +0.0021     0.00684     0.00906         0.0114           +0.00234    0.00851
power_mw        4.0949   4.0951    +0.0002     4.0949      3.71            3.7101           +0.0001     3.7100
lo_high_mv      0.0792   0.0804    +0.0012     0.0793      0.073           0.0737           +0.0007     0.0732
lo_low_mv       0.0708   0.0596    -0.0112     0.0560      0.0709          0.0594           -0.0115     0.0560
==============  =======  ========  ==========  ==========  ==============  ===============  ==========  =================

Flatness bench (bench/flatness.spice):

===========  =======  ========  ==========  ==============  ===============  ==========
figure       tt long  tt short  difference  ff_hot_lv long  ff_hot_lv short  difference
===========  =======  ========  ==========  ==============  ===============  ==========
cg_50_db     14.8843  14.8856   +0.0013     11.6585         11.6594          +0.0009
cg_70_db     14.9189  14.9203   +0.0014     11.8442         11.8452          +0.001
cg_100_db    14.8178  14.8193   +0.0015     12.0006         12.0018          +0.0012
flatness_db  0.1011   0.1009    -0.0002     0.3422          0.3424           +0.0002
===========  =======  ========  ==========  ==============  ===============  ==========

The flatness bench then gained a low-mode window. MODE falls at 300 ns and
the window opens 15 ns later, as in the conversion bench, so the run ends at
415 ns. Its long form is the old bench (tones at full amplitude from the
start, run to 600 ns, window 500 to 600 ns) with MODE held low throughout
(commit of this change, same netlists):

===============  =======  ========  ==========  ==============  ===============  ==========
figure           tt long  tt short  difference  ff_hot_lv long  ff_hot_lv short  difference
===============  =======  ========  ==========  ==============  ===============  ==========
cg_low_50_db     7.0970   7.0975    +0.0005     4.9052          4.9055           +0.0003
cg_low_70_db     7.1311   7.1304    -0.0007     5.0920          5.0909           -0.0011
cg_low_100_db    7.0283   7.0293    +0.0010     5.2488          5.2498           +0.0010
flatness_low_db  0.1028   0.1011    -0.0017     0.3437          0.3442           +0.0005
===============  =======  ========  ==========  ==============  ===============  ==========

The high-mode figures of that run differ from the short form above by up
to 0.0047 dB (cg_50_db 14.8902 at tt), because the degeneration halves were
re-centred between the two commits, which changes the netlist.

Start-up bench (bench/startup.spice, figures in the run's run.log):

=========  =======  ========  ==========  ==============  ===============  ==========
figure     tt long  tt short  difference  ff_hot_lv long  ff_hot_lv short  difference
=========  =======  ========  ==========  ==============  ===============  ==========
settle_ns  735.76   735.76    0           545.5           545.5            0
idd_ma     4.33688  4.33688   0           4.94273         4.94273          0
=========  =======  ========  ==========  ==============  ===============  ==========

Model bench (scripts/model.tcl), the figures that its conversion runs set and
the two-tone intercepts. Every fitted parameter it prints came out the same
in both forms.

=====================  =======  ========  ==========  ==============  ===============  ==========
figure                 tt long  tt short  difference  ff_hot_lv long  ff_hot_lv short  difference
=====================  =======  ========  ==========  ==============  ===============  ==========
transistor_cg_high_db  15.0023  15.0024   +0.0001     11.7373         11.7373          0
transistor_cg_low_db   6.5545   6.5542    -0.0003     4.4043          4.4039           -0.0004
cg_error_db            1.1489   1.1488    -0.0001     1.3751          1.3751           0
cg_error_low_db        0.6569   0.6572    +0.0003     0.8873          0.8878           +0.0005
model_cg_high_db       16.1512  16.1512   0           13.1124         13.1124          0
model_cg_low_db        7.2113   7.2113    0           5.2916          5.2916           0
iip3_high_dbm          -6.8439  -6.8439   0           -4.7768         -4.7768          0
iip3_low_dbm           0.8586   0.8586    0           1.2814          1.2814           0
=====================  =======  ========  ==========  ==============  ===============  ==========

Every gain moved by at most 0.0015 dB and the power by at most 0.0002 mW.
idd_change_pct rose by 0.0010 to 0.0023 points, the drift of the supply
current between the two windows, and each short figure is within 0.0029
points of its settled value, where the long ones are within 0.0007. The LO at
the output moved by up to 0.025 mV against the long form. The short form is
within 0.0036 mV of the settled values, and the long form up to 0.028 mV
from them. The start-up figures did not move.

The model bench's cg_error_db is 1.1489 dB at tt and 1.3751 dB at ff_hot_lv
in both forms, above the 1 dB limit of model_agreement. The row failed in
the long form as well, so the transient did not cause it. The larger pair
had put a divider between the coupling capacitors and its gates that the
fits did not see, and the fit repair recorded in doc/failures.rst (Model IIP3
under the transistors) mends it.

CPU time
--------

CPU time is user plus system time of the whole ``signoff sim`` command
(``/usr/bin/time``), which also checks the extraction and runs the post
script, with one ngspice run at a time for each command and two commands at
once on the machine. Other work shared the machine, so times of one command
vary by about 10 percent. The tt runs were made twice. The last two columns
are ngspice alone on the first tt run's deck. All times are CPU seconds.

==========  ==========  ==========  ==============  ===============  ============  =============
bench       tt long     tt short    ff_hot_lv long  ff_hot_lv short  ngspice long  ngspice short
==========  ==========  ==========  ==============  ===============  ============  =============
conversion  21.0, 19.1  13.3, 12.7  23.5            13.5             18.9          9.1
core        17.8, 18.0  12.2, 11.0  17.5            11.5             17.2          9.0
flatness    20.1, 19.0  12.3, 10.8  19.7            11.1             17.8          9.0
startup     3.5, 3.1    3.1, 2.9    3.8             3.2              1.2           0.8
model       39.1, 38.2  29.6, 30.1  40.0            27.1             not run       not run
==========  ==========  ==========  ==============  ===============  ============  =============

ngspice's time halves with the transient. Each ``signoff sim`` adds a few
seconds of its own, so a whole conversion run goes from about 20 s to 13 s.
The whole CI run was not timed for this change.
