Bench transients
================

The conversion, core and flatness benches, and the I/Q pair's conversion and
flatness benches, are transients of the whole circuit (or of the core with its
neighbours) that start from the operating point with the LO sources at their
mean and the IF at zero. Their figures are read with the DFT of
scripts/tone.tcl in windows that hold whole periods of every tone, so a
window must open only once everything that the start disturbs has settled.
The start-up benches are transients from a dead supply, and their figure is
the time the bias takes to settle. The CPU time of CI goes mostly into these
transients, so each runs no longer than its windows need.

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
pair gates' common mode            about 120 ns   LO's start       window opens at 250 ns
LO coupling, common mode           about 50 ns    LO's start       window opens at 250 ns
LO coupling, differential          4 ns           LO's start       window opens at 250 ns
degeneration switch                under 10 ns    MODE edge        low window 15 ns after it
=================================  =============  ===============  =========================

A sine switched on at full amplitude leaves each high-pass network an offset
of about 1/(ωτ) of the tone, 3 percent for the DC block at 50 MHz, which then
decays with the network's time constant. The gain figures hardly notice it,
but the quad commutates a differential offset at the pair's gates to the LO
frequency, so the LO at the output reads it. On the earlier cells (only the
core extracted), the conversion bench with its tone switched on at once read
7.1 mV of LO at the output in a 40 ns window at the start, and still
0.1016 mV at 500 ns against 0.0846 mV settled. The benches therefore raise
each IF tone's amplitude over its first 100 ns as x - sin(2πx)/(2π), with
x = t/100 ns, the integral of a Hann window. The ramp has no step and no
kink, so the tone holds almost nothing near DC and leaves the DC block and
the gate coupling uncharged. A calculation with two ideal high-pass sections
in cascade, of 50 to 130 ns each, puts the offset left at 200 ns 270 to 760
times lower than with a tone switched on at once.

The LO cannot be ramped away in the same way. When it starts, the quad's
sources rise by about 0.25 V and the pair's gates move by about 4 mV in
common mode (figures of the earlier cells, not measured again), which then
returns through the gate bias. The supply current follows it, and on
today's cells it decays with a time constant near 120 ns at tt and 100 ns at
ff_hot_lv in the mixer, and near 150 and 120 ns in the I/Q pair, which has
two pairs on the one bias. At 100 ns the mixer's supply current is still
0.46 uA and its LO at the output 0.008 mV above their settled values, and
this settling sets where the high-mode window can open.

The tables show the high-mode figures in a 40 ns window opening at t0, in
the conversion benches' circuits with MODE held high and run to 800 ns,
saving every point (the traced forms described under Short and long forms,
commit 7c3780d). The window at 760 ns is taken as settled.

Mixer (bench/conversion.spice):

=========  =======  =======  =======  ========
corner     t0 (ns)  cg (dB)  LO (mV)  IDD (mA)
=========  =======  =======  =======  ========
tt         100      14.9549  0.0974   4.344796
tt         200      14.9541  0.0903   4.344540
tt         250      14.9539  0.0896   4.344470
tt         300      14.9537  0.0894   4.344423
tt         400      14.9536  0.0893   4.344372
tt         settled  14.9535  0.0892   4.344335
ff_hot_lv  100      11.7069  0.0826   4.927954
ff_hot_lv  200      11.7063  0.0792   4.927588
ff_hot_lv  250      11.7062  0.0789   4.927504
ff_hot_lv  300      11.7061  0.0789   4.927455
ff_hot_lv  400      11.7060  0.0788   4.927408
ff_hot_lv  settled  11.7059  0.0788   4.927383
=========  =======  =======  =======  ========

I/Q pair (bench/iq_conversion.spice), with the single-sideband gain and the
image rejection:

=========  =======  =============  ====================  =======  ========
corner     t0 (ns)  SSB gain (dB)  image rejection (dB)  LO (mV)  IDD (mA)
=========  =======  =============  ====================  =======  ========
tt         100      20.3600        83.32                 0.1254   8.444066
tt         200      20.3596        84.08                 0.1272   8.443721
tt         250      20.3600        78.29                 0.1324   8.443664
tt         300      20.3594        84.63                 0.1290   8.443521
tt         400      20.3594        84.38                 0.1296   8.443420
tt         settled  20.3594        84.35                 0.1298   8.443319
ff_hot_lv  100      17.1937        83.73                 0.1109   9.584787
ff_hot_lv  200      17.1937        84.55                 0.1142   9.584272
ff_hot_lv  250      17.1943        76.28                 0.1190   9.584182
ff_hot_lv  300      17.1937        85.03                 0.1156   9.584023
ff_hot_lv  400      17.1937        84.68                 0.1162   9.583918
ff_hot_lv  settled  17.1937        84.66                 0.1163   9.583836
=========  =======  =============  ====================  =======  ========

The gain is within 0.001 dB of its settled value from 200 ns on in both
products, so the flatness windows, which have no current or LO figure, open
there. The conversion and core benches also print the change of supply
current between the modes, and the current drifts by less between two
windows the later they open. Their high-mode window opens at 250 ns, when
the mixer's current is within 0.0031 percent of its final value at tt and
0.0025 percent at ff_hot_lv, and the pair's within 0.0041 and 0.0036
percent. On the earlier cells a first cut with the window at 200 ns moved
the core bench's idd_change by 0.0041 points at ff_hot_lv against the long
form, too close to the 0.005 point tolerance, so it was moved to 250 ns.

The pair's image rejection reads 76 to 78 dB in the window at 250 ns and
84 to 85 dB in the windows on either side of it. That dip is not settling
but a disturbance of the simulation, described below.

After MODE falls at 295 ns (the bench's own MODE sequence, run to 800 ns),
the low-mode gain is within 0.0003 dB of a run held in low mode from the
start in every window from 310 ns on, in both products. The supply current
in the window at 310 ns is within 0.07 uA of that run. The LO at the output
gets a kick of its own from the switch, which decays with a time constant
near 60 ns. In the mixer it is small, but in the pair it is 0.032 mV at
310 ns at tt. The table gives the low-mode LO at the output in mV, in a
40 ns window opening at t0:

=======  =========  =================  ========  ================
t0 (ns)  mixer, tt  mixer, ff_hot_lv   pair, tt  pair, ff_hot_lv
=======  =========  =================  ========  ================
310      0.0662     0.0629             0.1289    0.1197
320      0.0659     0.0626             0.1241    0.1147
350      0.0652     0.0619             0.1131    0.1043
400      0.0650     0.0617             0.1041    0.0969
500      0.0650     0.0617             0.0988    0.0932
held     0.0652     0.0618             0.0973    0.0925
=======  =========  =================  ========  ================

The row "held" is the run held in low mode from the start, window 760 to
800 ns. The kick appears to depend on the IF's phase when MODE falls, as
it would if the switch moved charge on the gate coupling in proportion to
the IF's slope. At 295 ns the mixer's IF (a sine of 50 MHz)
is at its peak, where the slope is zero, and the kick is 0.001 mV. The
pair's Q port carries the cosine, which crosses zero there, so one of its
two paths is always kicked. The long form's MODE falls at 550 ns, where the
mixer's IF crosses zero, and its low-mode LO reads 0.019 mV above the held
value 50 ns after the edge (tables below), further off than the short form.
We did not test this further, and for the LO in low mode the held value, not
the long form, is the reference.

A disturbance in the I/Q pair's runs
------------------------------------

Every run of the I/Q pair's conversion circuit shows a disturbance between
about 240 and 270 ns, at the same time at tt and ff_hot_lv and with MODE
held high throughout, so neither the circuit's settling nor the mode change
causes it. In 20 ns windows it raises the image (rejection down from 84 to
71 dB) and the LO at the output (up to 0.164 mV against 0.127 mV), and it
moves the single-sideband gain by 0.001 dB. The mixer's circuit shows nothing
like it. It shrinks when the largest time step is halved, so it comes from
the solver rather than from the circuit. For that check, the run.sp of the
traced run at tt (held high) was copied with its cells.spice and the run's
.spiceinit, its tran line was changed to ``tran 5p 400n 0 10p`` and to
``tran 5p 400n 0 5p``, and each copy was run by ngspice alone. The first
reproduces the traced run.

=============  ===================  ============  ===================  ============
window (ns)    10 ps: rejection     10 ps: LO     5 ps: rejection      5 ps: LO
=============  ===================  ============  ===================  ============
220 to 240     84.11                0.1275        84.57                0.1318
230 to 250     76.62                0.1642        87.24                0.1445
240 to 260     71.10                0.1363        82.36                0.1350
250 to 270     71.30                0.1364        82.96                0.1350
260 to 280     76.82                0.1645        86.40                0.1447
270 to 290     84.30                0.1284        84.77                0.1322
250 to 290     78.29                0.1324        87.77                0.1336
300 to 340     84.63                0.1290        84.84                0.1324
=============  ===================  ============  ===================  ============

The rejection is in dB and the LO in mV. With the 5 ps step the gain is
about 0.009 dB and the LO about 0.003 mV higher in every window, which is
the step's own error and the same in the short and the long forms. The
5 ps run took 29.1 CPU seconds against 20.6 s. We did not find the
disturbance's cause.

The committed conversion bench of the pair was also run once with only its
largest step changed to 5 ps (``tran 5p 350n 240n 5p``, an edit of the
working copy that was not committed, ``signoff sim signoff/upmix_iq.toml
iq_conversion --samples 0 -j 1`` at the two corners of the record, on the
cells of 7c3780d). Its high-mode image rejection read 87.77 dB at tt and
86.55 dB at ff_hot_lv, which is within the tolerance below of the long
forms' 84.35 and 84.66 dB, and the whole command took 33.4 CPU seconds at
tt against about 21.5 for the committed bench. The benches keep their 10 ps
step for now, and the misses below stay listed.

The committed windows of the pair's conversion bench (high mode 250 to
290 ns) and flatness bench (200 to 300 ns) both span it. The nominal image
rejection reads 5 to 11 dB lower in them than in the long forms, which is
partly outside the tolerance below (see the pair's tables). The image it
adds is up to 1.2e-4 of the wanted sideband, so at the 30 dB limit, where
the rows over the mismatch seeds judge the figure, it would move the
rejection by about 0.03 dB. The datasheet's I/Q curves read their high mode
in windows that also span 240 to 270 ns, so the disturbance may be in their
image rejection too. They were not rerun for this record.

Timing of each bench
--------------------

==================  =====================  ===========================================================  =====================  ===========================================================
bench               tran line              windows                                                      long form's tran line  long form's windows
==================  =====================  ===========================================================  =====================  ===========================================================
conversion, core    tran 5p 350n 240n 10p  high 250 to 290 ns, MODE falls at 295 ns, low 310 to 350 ns  tran 5p 640n 480n 10p  high 500 to 540 ns, MODE falls at 550 ns, low 600 to 640 ns
flatness            tran 5p 415n 190n 10p  high 200 to 300 ns, MODE falls at 300 ns, low 315 to 415 ns  tran 5p 750n 490n 10p  high 500 to 600 ns, MODE falls at 600 ns, low 650 to 750 ns
startup             tran 1n 3u uic         settle from 900 ns                                           tran 1n 4u uic         settle from 900 ns
model, conversion   tran 5p 350n 240n 10p  as conversion                                                tran 5p 640n 480n 10p  as conversion's long form
noise               tran 5p 20.4n 0 10p    19.52 to 19.69 ns                                            not compared
iq_conversion       tran 5p 350n 240n 10p  as conversion                                                tran 5p 640n 480n 10p  as conversion's long form
iq_flatness         tran 5p 300n 190n 10p  200 to 300 ns, high mode only                                tran 5p 600n 490n 10p  500 to 600 ns
iq_startup          tran 1n 3u uic         settle from 900 ns                                           tran 1n 4u uic         settle from 900 ns
==================  =====================  ===========================================================  =====================  ===========================================================

The windows were shortened on the earlier cells, from high 500 to 540 ns and
low 600 to 640 ns (conversion and core) and 500 to 600 ns (flatness), and
the start-up run from 4 us. The I/Q pair's benches took the mixer's timing.

The start-up figure is the last time any bias node or the supply current is
more than 2 percent from its operating-point value, less 900 ns, where the
supply reaches 90 percent. The run must reach past 900 ns plus the 2000 ns
limit, so that a node that never settles reads above the limit. It ends at
3 us, 2100 ns after that point.

scripts/conversion.tcl, scripts/flatness.tcl, scripts/iq.tcl and
scripts/iq_flatness.tcl hold the windows, and the model bench's conversion
runs take the conversion bench's circuit and the same two windows. The
datasheet curves follow the conversion bench too. Their high-mode window
ends at 290 ns and is up to 100 ns long, so at 70 and 90 MHz it opens at
190 ns, and the I/Q pair's curves take the same windows.

Short and long forms
--------------------

Each bench was run in its short form (the committed bench) and in a long
form (the same circuit with every window later and the run longer, as in the
table above), at tt (1.8 V, 27 C) and at the crossing ff_hot_lv (ff, 1.62 V,
85 C, low R and C). The conversion benches of both products and the mixer's
flatness bench were also run in two settled forms, held in one mode from the
start (MODE high or low throughout) and run to 800 ns, read in one late
window (760 to 800 ns, or 700 to 800 ns for flatness). Their post scripts
also print the mean supply current, from which the settled idd_change is
taken. Both conversion benches were also traced for the tables above, once
held high and saving from 0, and once with their own MODE sequence to
800 ns.

scripts/transients.tcl writes every form into build/transients/forms from
the committed decks and post scripts, by replacing exactly the MODE source,
the tran line and the window lines (and in the model bench's copy, its
conversion tran line and windows and its project folder), and writes copies
of the four configurations whose transient benches point at those forms.
Every run is ``signoff sim ... --samples 0 -j 1``, and the script lists them
all. The tt runs use ``--corner tt --at vdd=1.8 --at temp=27``, because the
mixer's configuration sweeps tt over the supply and temperature for one
row. The ff_hot_lv runs of the mixer's conversion, flatness and start-up
benches use bench/crossings.toml. The core, model and I/Q benches are not
defined there, so they ran from their own configurations at ff_cold with
``--corner ff_cold --at vdd=1.62 --at temp=85``, which is the same crossing
(ff_cold has low R and C). The record was made on commit 7c3780d, whose
circuits, benches and post scripts are those of 98fc3b2, with:

.. code-block:: sh

   make layout model
   tclsh scripts/transients.tcl decks
   tclsh scripts/transients.tcl commands > build/transients/commands.txt
   xargs -d '\n' -P 2 -n 1 sh -c < build/transients/commands.txt
   tclsh scripts/transients.tcl tables
   tclsh scripts/transients.tcl settling
   tclsh scripts/transients.tcl cpu

The short and long forms of a bench simulate the same netlists. In the
mixer's conversion, flatness, start-up and model benches these are the
merged extractions of upmix_ifamp, upmix_bias, upmix_core and upmix_lobias
that ``make layout`` writes (build/merged/), the schematic of upmix_tank and
the top spice/upmix.spice. The core bench follows signoff/core.toml, which
takes only upmix_core from its merged extraction. Its upmix_bias,
upmix_lobias and upmix_tank are the schematics that the deck includes, and
the IF amplifier is a Thevenin source. The I/Q pair's benches simulate the
merged extractions of upmix_ifamp, upmix_bias, upmix_iqcore and
upmix_lobias, the schematic of upmix_iqtank and the top
spice/upmix_iq.spice. Every tt run was made twice and printed the same
figures to the last digit, and so did a first set of the same runs
(at f7316fa, and the traced forms at 7c3780d).

The tolerance is 0.02 dB for every gain and for the power (as a ratio), and
0.005 percentage points for idd_change_pct. For settle_ns it is 1 ns, the
largest time step of that run, because the figure is read off the run's own
time points, and idd_ma comes from the operating point, which the run's
length does not touch, so it must not move at all. The LO at the output is
held to 0.03 mV, which is 0.02 dB at 13 mV, the mixer's carrier leakage row.
A tolerance of 0.02 dB of the 0.06 to 0.15 mV figure itself would measure
the solver and the start rather than the window.

The image rejection is judged in the same way, at its limit. With no
mismatch the pair's image sits 75 to 92 dB under the wanted sideband, where
any fixed step in dB would also measure the solver, while the rows judge
the figure against 30 dB over the mismatch seeds. A difference is therefore
within tolerance when the image, as a share of the wanted sideband, moves by
no more than it would for 0.02 dB at 30 dB, 7.3e-5. For a rejection that
falls, that is 0.06 dB at 40 dB and 6.7 dB at 84 dB. The image gains
(image_high_db, image_low_db) are held to the same share of their mode's
wanted sideband, and the LO in dBc
(lo_high_dbc, lo_low_dbc) to 0.02 dB at the rows' limits, -25 dBc in high
mode and -20 dBc in low mode. That is 0.06 and 0.043 mV at tt, looser than
the 0.03 mV that the pair's lo_high_mv and lo_low_mv are held to.

A difference marked "(miss)" is outside its tolerance. The settled columns
come from the runs held in one mode.

Conversion bench (bench/conversion.spice):

==============  =======  ========  ==========  ==========  ==============  ===============  ==========  =================
figure          tt long  tt short  difference  tt settled  ff_hot_lv long  ff_hot_lv short  difference  ff_hot_lv settled
==============  =======  ========  ==========  ==========  ==============  ===============  ==========  =================
cg_high_db      14.9535  14.9539   +0.0004     14.9535     11.7059         11.7062          +0.0003     11.7059
cg_low_db       7.0568   7.0566    -0.0002     7.0563      4.8745          4.8742           -0.0003     4.8739
step_db         7.8968   7.8973    +0.0005     7.8972      6.8315          6.8320           +0.0005     6.8320
idd_change_pct  0.00387  0.00499   +0.00112    0.00348     0.00312         0.00426          +0.00114    0.00285
power_mw        7.8198   7.8200    +0.0002     7.8198      7.9824          7.9826           +0.0002     7.9824
lo_high_mv      0.0892   0.0896    +0.0004     0.0892      0.0788          0.0789           +0.0001     0.0788
lo_low_mv       0.0845   0.0662    -0.0183     0.0652      0.0739          0.0629           -0.011      0.0618
==============  =======  ========  ==========  ==========  ==============  ===============  ==========  =================

Core bench (bench/core.spice, signoff/core.toml):

==============  =======  ========  ==========  ==========  ==============  ===============  ==========  =================
figure          tt long  tt short  difference  tt settled  ff_hot_lv long  ff_hot_lv short  difference  ff_hot_lv settled
==============  =======  ========  ==========  ==========  ==============  ===============  ==========  =================
cg_high_db      8.5095   8.5094    -0.0001     8.5095      6.7109          6.7108           -0.0001     6.7109
cg_low_db       0.6309   0.6304    -0.0005     0.6304      -0.0949         -0.0954          -0.0005     -0.0956
step_db         7.8786   7.8789    +0.0003     7.8791      6.8058          6.8062           +0.0004     6.8065
idd_change_pct  0.00745  0.00961   +0.00216    0.00678     0.00856         0.01091          +0.00235    0.00801
power_mw        4.0953   4.0955    +0.0002     4.0952      3.7086          3.7087           +0.0001     3.7085
lo_high_mv      0.0791   0.0802    +0.0011     0.0791      0.0735          0.0740           +0.0005     0.0735
lo_low_mv       0.0744   0.0607    -0.0137     0.0573      0.0731          0.0604           -0.0127     0.0573
==============  =======  ========  ==========  ==========  ==============  ===============  ==========  =================

Flatness bench (bench/flatness.spice):

===============  =======  ========  ==========  ==========  ==============  ===============  ==========  =================
figure           tt long  tt short  difference  tt settled  ff_hot_lv long  ff_hot_lv short  difference  ff_hot_lv settled
===============  =======  ========  ==========  ==========  ==============  ===============  ==========  =================
cg_50_db         14.8370  14.8387   +0.0017     14.8369     11.6270         11.6283          +0.0013     11.6269
cg_70_db         14.8713  14.8730   +0.0017     14.8712     11.8126         11.8138          +0.0012     11.8125
cg_100_db        14.7694  14.7710   +0.0016     14.7693     11.9686         11.9698          +0.0012     11.9685
flatness_db      0.1019   0.1020    +0.0001     0.1019      0.3416          0.3415           -0.0001     0.3416
cg_low_50_db     7.0226   7.0227    +0.0001     7.0218      4.8441          4.8439           -0.0002     4.8431
cg_low_70_db     7.0563   7.0554    -0.0009     7.0557      5.0304          5.0291           -0.0013     5.0297
cg_low_100_db    6.9519   6.9534    +0.0015     6.9523      5.1858          5.1872           +0.0014     5.1862
flatness_low_db  0.1043   0.1020    -0.0023     0.1034      0.3417          0.3433           +0.0016     0.3430
===============  =======  ========  ==========  ==========  ==============  ===============  ==========  =================

Start-up bench (bench/startup.spice, figures in the run's run.log):

=========  =======  ========  ==========  ==============  ===============  ==========
figure     tt long  tt short  difference  ff_hot_lv long  ff_hot_lv short  difference
=========  =======  ========  ==========  ==============  ===============  ==========
settle_ns  599.5    599.5     0           569.5           569.5            0
idd_ma     4.34101  4.34101   0           4.92212         4.92212          0
=========  =======  ========  ==========  ==============  ===============  ==========

Model bench (scripts/model.tcl), the figures that its conversion runs set
and the two-tone intercepts. Every fitted parameter that it prints came out
the same in both forms.

=====================  =======  ========  ==========  ==============  ===============  ==========
figure                 tt long  tt short  difference  ff_hot_lv long  ff_hot_lv short  difference
=====================  =======  ========  ==========  ==============  ===============  ==========
transistor_cg_high_db  14.9535  14.9539   +0.0004     11.7059         11.7062          +0.0003
transistor_cg_low_db   7.0568   7.0566    -0.0002     4.8745          4.8742           -0.0003
model_cg_high_db       14.7872  14.7872   0           11.6419         11.6419          0
model_cg_low_db        6.8712   6.8712    0           4.7884          4.7884           0
cg_error_db            0.1663   0.1667    +0.0004     0.0640          0.0643           +0.0003
cg_error_low_db        0.1856   0.1854    -0.0002     0.0861          0.0858           -0.0003
iip3_high_dbm          -5.0787  -5.0787   0           -3.2151         -3.2151          0
iip3_low_dbm           2.2057   2.2057    0           2.5260          2.5260           0
=====================  =======  ========  ==========  ==============  ===============  ==========

I/Q conversion bench (bench/iq_conversion.spice):

==============  ========  ========  ==========  ==========  ==============  ===============  ==============  =================
figure          tt long   tt short  difference  tt settled  ff_hot_lv long  ff_hot_lv short  difference      ff_hot_lv settled
==============  ========  ========  ==========  ==========  ==============  ===============  ==============  =================
ssb_high_db     20.3594   20.3600   +0.0006     20.3594     17.1937         17.1943          +0.0006         17.1937
ssb_low_db      12.4882   12.4881   -0.0001     12.4880     10.3869         10.3865          -0.0004         10.3865
step_db         7.8712    7.8719    +0.0007     7.8714      6.8069          6.8078           +0.0009         6.8072
image_high_db   -63.9970  -57.9284  +6.0686     -63.9952    -67.4682        -59.0875         +8.3807 (miss)  -67.4687
image_low_db    -76.0460  -69.2808  +6.7652     -71.1792    -81.3263        -71.1448         +10.1815        -73.8322
irr_high_db     84.3564   78.2884   -6.068      84.3546     84.6619         76.2818          -8.3801 (miss)  84.6624
irr_low_db      88.5343   81.7689   -6.7654     83.6671     91.7131         81.5313          -10.1818        84.2187
irr_db          84.3564   78.2884   -6.068      83.6671     84.6619         76.2818          -8.3801 (miss)  84.2187
idd_change_pct  0.0041    0.0077    +0.0036     0.00344     0.0033          0.0070           +0.0037         0.00280
power_mw        15.1981   15.1986   +0.0005     15.1980     15.5259         15.5264          +0.0005         15.5258
lo_high_mv      0.1298    0.1324    +0.0026     0.1298      0.1163          0.1190           +0.0027         0.1163
lo_low_mv       0.1436    0.1289    -0.0147     0.0973      0.1291          0.1197           -0.0094         0.0925
lo_high_dbc     -71.0509  -70.8790  +0.1719     -71.0475    -68.9424        -68.7395         +0.2029         -68.9410
lo_low_dbc      -62.3015  -63.2401  -0.9386     -65.6829    -61.2262        -61.8838         -0.6576         -64.1263
==============  ========  ========  ==========  ==========  ==============  ===============  ==============  =================

I/Q flatness bench (bench/iq_flatness.spice):

===========  =======  ========  ==============  ==============  ===============  ===============
figure       tt long  tt short  difference      ff_hot_lv long  ff_hot_lv short  difference
===========  =======  ========  ==============  ==============  ===============  ===============
ssb_50_db    20.2439  20.2448   +0.0009         17.1154         17.1157          +0.0003
irr_50_db    83.8627  79.1120   -4.7507         84.8971         76.6752          -8.2219 (miss)
ssb_70_db    20.3068  20.3091   +0.0023         17.2766         17.2784          +0.0018
irr_70_db    85.0533  78.7150   -6.3383         85.5235         77.5840          -7.9395 (miss)
ssb_100_db   20.2597  20.2620   +0.0023         17.4001         17.4019          +0.0018
irr_100_db   84.5815  76.9949   -7.5866 (miss)  85.8824         75.2708          -10.6116 (miss)
flatness_db  0.0629   0.0642    +0.0013         0.2847          0.2862           +0.0015
irr_db       83.8627  76.9949   -6.8678 (miss)  84.8971         75.2708          -9.6263 (miss)
===========  =======  ========  ==============  ==============  ===============  ===============

I/Q start-up bench (bench/iq_startup.spice, figures in the run's run.log):

=========  =======  ========  ==========  ==============  ===============  ==========
figure     tt long  tt short  difference  ff_hot_lv long  ff_hot_lv short  difference
=========  =======  ========  ==========  ==============  ===============  ==========
settle_ns  607.5    607.5     0           509.5           509.5            0
idd_ma     8.43677  8.43677   0           9.57346         9.57346          0
=========  =======  ========  ==========  ==============  ===============  ==========

What the tables show
--------------------

In the mixer's benches every gain moved by at most 0.0023 dB (flatness_low_db
at tt) and the power by at most 0.0002 mW. idd_change_pct rose by 0.0011 to
0.0024 points, the drift of the supply current between the two windows, and
each short figure is within 0.0029 points of its settled value. The LO at
the output moved by up to 0.018 mV against the long form, but the short form
is within 0.0034 mV of the settled values and the long form up to 0.019 mV
from them, for the reason given under What settles. The start-up figures and
the model's fitted parameters did not move. Every mixer figure is within its
tolerance against both the long form and the settled values.

In the I/Q pair's benches the gains moved by at most 0.0023 dB, the power
by 0.0005 mW and idd_change_pct by 0.0037 points against the long form and
0.0043 points against the settled values (0.85 of the tolerance). The
start-up figures did not move. Two figures are outside their tolerance:

* The image rejection, in the high-mode window of the conversion bench at
  ff_hot_lv (76.28 against 84.66 dB long, 1.30 times the tolerance) and in
  the flatness bench at 100 MHz at tt and at every tone at ff_hot_lv (up to
  75.27 against 85.88 dB long, 1.67 times). The disturbance described above
  lies inside both windows. Moving the windows past it would avoid this one
  event, but we do not know that it stays at 240 to 270 ns when the run
  changes, and a 5 ps largest step shrinks it at about 40 percent more CPU
  time. The windows were not moved for this record.
* lo_low_mv at tt against the settled value, 0.1289 against 0.0973 mV, a
  difference of 0.0316 mV against 0.03 mV. It is within 0.03 mV of the long
  form (0.0147 mV), and within the 0.043 mV that the pair's own -20 dBc row
  allows (0.73 of that tolerance). The kick of the mode switch causes it, and
  a low-mode window opening 10 ns later, at 320 ns, would read 0.0268 mV
  above the held value. The window was not moved for this record.

The long forms' own low-mode LO reads up to 0.046 mV (pair, tt) above the
held values, which is outside 0.03 mV. That is the long form's error, not
the short one's.

CPU time
--------

CPU time is user plus system time of the whole ``signoff sim`` command
(``/usr/bin/time``), which also checks the extractions and runs the post
script. Each command ran one simulation (``-j 1``), and two commands ran at
once. The load average stayed near 2 during the runs, so the machine had
little other work. The two runs of each tt form still differ by up to
25 percent. All times are CPU seconds, on commit 7c3780d.

=============  ==========  ==========  ==============  ===============
bench          tt long     tt short    ff_hot_lv long  ff_hot_lv short
=============  ==========  ==========  ==============  ===============
conversion     21.8, 18.6  15.3, 12.3  19.2            13.3
core           11.9, 11.9  8.8, 7.5    12.4            9.2
flatness       24.4, 24.9  17.6, 15.8  23.8            18.7
startup        5.8, 5.3    6.0, 5.0    5.5             5.3
model          29.6, 30.1  22.7, 20.5  34.8            30.4
iq_conversion  34.8, 36.7  21.0, 21.9  36.8            22.2
iq_flatness    36.8, 33.9  20.9, 22.3  36.2            21.8
iq_startup     8.0, 6.8    6.9, 8.2    6.8             6.2
=============  ==========  ==========  ==============  ===============

The short forms take about two thirds of the long forms' time in the mixer
and three fifths in the pair. The start-up benches take about the same time
in both forms. The 72 runs of the record, the settled and traced forms included,
took 1579 CPU seconds.
