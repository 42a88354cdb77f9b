Crossings
=========

The locked corners pair slow transistors with high resistors and capacitors
and fast transistors with low ones, each at fixed ends of supply and
temperature. The specification's ranges allow the other combinations as
well, so each block's shortest bench is also run at six crossings, which
bench/crossings.toml defines. CI never runs that configuration.

================  =======  ======  ======  ========
corner            process  VDD     temp    R and C
================  =======  ======  ======  ========
ss_cold_hv        ss       1.98 V  -40 C   high
ss_cold_lowrc     ss       1.62 V  -40 C   low
ss_hot_lowrc      ss       1.62 V  85 C    low
ff_hot_lv         ff       1.62 V  85 C    low
ff_hot_lv_highrc  ff       1.62 V  85 C    high
ff_cold_highrc    ff       1.98 V  -40 C   high
================  =======  ======  ======  ========

The benches are s11 and loop for the IF amplifier, conversion for the core
and the bias, flatness for the tank, startup for the whole mixer, and
margins, an operating point of the whole mixer with the LO idle at its mean.
That is the LO crossing, where both quad halves share the current and the
pair's drains sit lowest. The margins bench prints Vds less Vdsat of the pair
(m1, m2), the tails (m3, m4) and the quad (m5 to m8) in mV, the tail
currents, SP and SN, VTAIL and the Vds of the tail master. It reads devices
by instance name, so it always runs with ``--schematic``.

Running them
------------

``make crossings`` runs every bench at every crossing, one ``signoff sim``
at a time, and scripts/crossings.tcl collects each printed figure into
build/crossings/table.txt, with one log a run under build/crossings/logs/. A
run that exits with an error, prints no figure or prints something that is
not a number is written as FAIL, and the target then fails. To add a run to
this record as a new column, run ``make crossings`` and then
``tclsh scripts/crossings.tcl record LABEL``. In the table below, FAIL marks
a run that failed and ``absent`` a figure that a run did not print.

=======  =======  ==========================================================
column   commit   netlists
=======  =======  ==========================================================
before   0d55f36  schematic of every cell, unchanged since 4c8a9a1
step     f697f6f  schematic of every cell, after the repair of the step and
                  the tails
merged   3f0ea62  upmix_core extracted from its layout (capacitance only),
                  every other cell schematic, with the IF amplifier's
                  constant-gm head and the bias of the merged design; the
                  margins bench keeps the schematic core
pair     932ab7a  upmix_core's merged extraction (capacitance only), every
                  other cell schematic, with the pair four times the area,
                  the degeneration re-centred to 132 ohm a half, the start-up
                  of the VBG loop and the shorter transients; the margins
                  bench keeps the schematic core
=======  =======  ==========================================================

Conversion gain
---------------

Before the repairs cg_high ran from 9.82 dB (ff_hot_lv) to 18.55 dB
(ff_cold_highrc). The IF amplifier's gain followed the poly corner, because
its gm was fixed by IREF while its feedback resistor was not. In the merged
design the head source is fed by a constant-gm reference built on copies of
the feedback resistor, and cg_high runs from 11.70 dB (ff_hot_lv) to
16.99 dB (ff_cold_highrc). The sign-off run of 3f0ea62 gives 14.65 dB at tt
on the extracted core, so the worst crossing lies 2.95 dB under typical. The
attempts that led there are in doc/failures.rst. In the pair column cg_high
runs from 11.74 dB (ff_hot_lv) to 17.69 dB (ss_cold_hv), 3.26 dB under the
15.00 dB that the conversion bench gives at tt on the same netlists.

Gain step
---------

The step is lowest where the pair's gm is lowest against a low resistor
(hot, low R) and highest where a cold pair meets a high resistor. Before the
repair the low end was ss_hot_lowrc at 6.23 dB, a little under ff_hot_lv at
6.43 dB, and over the 10 fixed mismatch seeds ss_hot_lowrc fell to 5.90 dB,
under the 6 dB minimum. The high end was ff_cold_highrc at 8.91 dB.

Two changes re-centre and narrow it. Most of the spread over the seeds came
from the mismatch of the two res_generic_po halves (2 um by 5.4 um, about
3.6 percent each), so each half is now 6 um wide, which cut the sigma of the
step over the seeds at ff_hot_lv from 0.21 to 0.11 dB at the same resistance
(conversion bench, schematic, with the old tails). The halves were then
lengthened to 18.15 um, 147 ohm each at tt, for equal margin to the lowest
seed at ss_hot_lowrc and to the nominal step at ff_cold_highrc. Scaling R
moves both ends by one factor, so the spread between the corners stays about
2.7 dB. The tail repair below also raises the tail current at the low-R
corners by 2 to 5 percent, which lifts the low end.

The table gives the nominal step and the range over the 10 seeds, from the
conversion bench on the schematic netlists of each column's cells
(``signoff sim bench/crossings.toml conversion --corner C --samples 10``).

================  ============  ==============  ============  ==============
corner            before (dB)   before, seeds   step (dB)     step, seeds
================  ============  ==============  ============  ==============
ss_cold_hv        8.82          8.42 to 9.17    9.30          9.17 to 9.45
ss_cold_lowrc     6.85          6.48 to 7.23    7.43          7.17 to 7.58
ss_hot_lowrc      6.23          5.90 to 6.58    6.73          6.53 to 6.85
ff_hot_lv         6.43          6.09 to 6.78    6.99          6.80 to 7.12
ff_hot_lv_highrc  7.97          7.60 to 8.31    8.48          8.36 to 8.61
ff_cold_highrc    8.91          8.51 to 9.25    9.47          9.35 to 9.61
================  ============  ==============  ============  ==============

Both ends now keep about 0.53 dB, judged on the lowest seed at ss_hot_lowrc
(6.53 dB) and the nominal step at ff_cold_highrc (9.47 dB). The highest
seed at ff_cold_highrc keeps 0.39 dB.

On the merged design the nominal step runs from 6.68 dB (ss_hot_lowrc) to
9.48 dB (ff_cold_highrc), merged column. Over the 10 seeds
(``signoff sim bench/crossings.toml conversion --corner C --samples 10``,
extracted core, 63e7919, whose circuit 3f0ea62 keeps) ss_hot_lowrc gives
6.52 to 6.74 dB and ff_cold_highrc 9.41 to 9.56 dB, which leaves 0.52 and
0.44 dB. The seeds spread less than on the schematic (sigma 0.07 and 0.05
dB).

The larger pair of the pair column follows mobility more than the old,
velocity-saturated one, so the spread between the crossings grew to 3.0 dB,
and the halves were shortened to 16.3 um (132 ohm at tt) for equal margin
again. The nominal step runs from 6.47 dB (ss_hot_lowrc) to 9.48 dB
(ff_cold_highrc). Over the 10 seeds (extracted core, 932ab7a) ss_hot_lowrc
gives 6.36 to 6.53 dB and ff_cold_highrc 9.35 to 9.58 dB, which leaves 0.36
and 0.42 dB.

The project row gain_step_crossing in signoff/upmix.toml holds the step with
its seeds at ff, 1.62 V and 85 C with low R and C, which a row can reach as
ff_cold at the other end of both ranges. There,
``signoff sim signoff/upmix.toml conversion --corner ff_cold`` gives 6.80 to
7.12 dB over the seeds (schematic, f697f6f), and the sign-off run of 3f0ea62
gives 6.91 to 7.11 dB on the extracted core. ss_hot_lowrc, the true low end,
pairs ss with low R and C, which no locked corner does, so only this record
holds it.

Tails
-----

The tails used to be 22 units, because their master sat at a Vds near
0.73 V while the tails sat at SP and SN, near 0.2 V. That made up for
channel-length modulation only while the tails stayed saturated, and at
three crossings they had under 50 mV of margin (before column: 36.7 mV at
ss_hot_lowrc, 47.3 mV at ff_hot_lv and 48.7 mV at ss_cold_lowrc), with tail
currents from 0.948 to 1.005 mA.

Now a device of one pair finger, gated from VBG, sits on the master and
holds its drain one pair Vgs below VBG, which is where the pair puts SP and
SN. The master sees the tails' Vds at every corner, so the tails are back to
20 units and follow the master even if they leave saturation. In the step
column the master's Vds is 4 to 17 mV above SP, the tail currents run from
0.985 to 1.006 mA, and the tails keep 54.7 mV or more.

In the step column part of that margin came by accident. With the master at
a low Vds, VTAIL rose by 5 to 9 mV, and the IREF copy that feeds the VBG
replica, whose drain sits near 1 V, carried 10 percent more than IREF. SP
and SN rose by 23 to 26 mV with it. In the merged design that copy is
cascoded as the master is, so the replica carries IREF, and the replica's
resistor is 6.2 kohm (from 5.2 kohm) to lift SP and SN on purpose. In the
merged column the tails keep 62.1 mV or more (ss_hot_lowrc), the pair
102.6 mV or more (ss_hot_lowrc), and the tail currents run from 0.986 to
1.006 mA. SP runs from 0.175 V (ss_cold_lowrc) to 0.291 V (ff_cold_highrc).

The larger pair of the pair column needs more Vgs, and its replicas in the
bias follow it. The tails keep 83.2 mV or more (ss_hot_lowrc), the pair
54.5 mV or more (ff_hot_lv_highrc), the tail currents run from 0.992 to
1.007 mA, and SP runs from 0.201 V (ss_cold_lowrc) to 0.315 V
(ff_hot_lv_highrc).

Other figures
-------------

Every other figure holds its limit at every crossing in all three columns.
In the merged column S11 is at most -18.0 dB (ff_hot_lv_highrc), flatness
at most 0.53 dB, the start-up settles within 1025 ns and the IF loop keeps
124.5 degrees of phase margin or more. The head current of the constant-gm
reference grows as the poly resistance falls, so the supply current at the
operating point reaches 4.96 mA at ff_hot_lv, just under the 5.0 mA bound of
the project row startup_current, which runs at the locked corners only
(4.56 mA at ff_cold in the sign-off run of 3f0ea62). In the pair column S11 is at most -18.0 dB
(ff_hot_lv_highrc), flatness at most 0.57 dB in high mode and 0.58 dB in
low mode, the start-up settles within 743 ns, the IF loop keeps 124.5
degrees or more, the supply current at the operating point reaches 4.94 mA
(ff_hot_lv) and, over 40 seeds at ss_hot_lowrc, 5.11 mA, above the 5.0 mA
bound of startup_current, which only the locked corners hold (startup bench,
doc/failures.rst, Dead operating point of the VBG loop), and the LO at the output with no mismatch stays at or under
0.10 mV in both modes. The loop bench's
crossing frequency is that of the crossing with the least margin, so from
one corner to the next it moves between crossings from a few MHz to about
1 GHz.

Figures
-------

.. written by scripts/crossings.tcl

==========  ===============  ================  =======  =======  =======  =======
bench       figure           corner            before   step     merged   pair
==========  ===============  ================  =======  =======  =======  =======
conversion  cg_high_db       ss_cold_hv        18.526   18.998   16.933   17.686
conversion  cg_low_db        ss_cold_hv        9.7091   9.6975   7.6977   8.4275
conversion  step_db          ss_cold_hv        8.8168   9.3009   9.235    9.2583
conversion  idd_change_pct   ss_cold_hv        0.00813  0.00704  0.00586  0.00575
conversion  power_mw         ss_cold_hv        8.1623   8.5207   7.4821   7.5373
flatness    cg_50_db         ss_cold_hv        18.319   18.784   16.743   17.485
flatness    cg_70_db         ss_cold_hv        18.171   18.636   16.592   17.317
flatness    cg_100_db        ss_cold_hv        17.803   18.269   16.22    16.925
flatness    flatness_db      ss_cold_hv        0.5156   0.5152   0.5231   0.5607
s11         s11_high_db      ss_cold_hv        -24.386  -21.745  -64.942  -45.516
s11         s11_low_db       ss_cold_hv        -24.388  -21.748  -65.161  -52.602
startup     settle_ns        ss_cold_hv        869.5    779.5    1025.1   742.5
startup     idd_ma           ss_cold_hv        4.113    4.2949   3.7709   3.8041
loop        dm_pm_deg        ss_cold_hv        163.18   153.04   156.86   156.85
loop        dm_peak_db       ss_cold_hv        10.599   10.944   9.619    9.619
loop        dm_crossing_mhz  ss_cold_hv        626.19   1030     7.154    7.172
loop        cm_pm_deg        ss_cold_hv        136.8    138.78   129.98   129.98
loop        cm_peak_db       ss_cold_hv        7.435    7.763    6.323    6.324
loop        cm_crossing_mhz  ss_cold_hv        3.181    3.422    2.526    2.527
loop        pm_deg           ss_cold_hv        136.8    138.78   129.98   129.98
margins     m1_margin_mv     ss_cold_hv        318.9    292.49   277.48   249.37
margins     m2_margin_mv     ss_cold_hv        318.9    292.49   277.48   249.37
margins     m3_margin_mv     ss_cold_hv        146.26   168.45   183.11   203.59
margins     m4_margin_mv     ss_cold_hv        146.26   168.45   183.11   203.59
margins     m5_margin_mv     ss_cold_hv        1264     1264     1264     1264.1
margins     m6_margin_mv     ss_cold_hv        1264     1264     1264     1264.1
margins     m7_margin_mv     ss_cold_hv        1264     1264     1264     1264.1
margins     m8_margin_mv     ss_cold_hv        1264     1264     1264     1264.1
margins     m3_id_ma         ss_cold_hv        1.0048   1.0059   1.006    1.0068
margins     m4_id_ma         ss_cold_hv        1.0048   1.0059   1.006    1.0068
margins     sp_v             ss_cold_hv        0.23984  0.2653   0.2798   0.30011
margins     sn_v             ss_cold_hv        0.23984  0.2653   0.2798   0.30011
margins     vtail_v          ss_cold_hv        0.78238  0.78807  0.78779  0.78746
margins     master_vds_v     ss_cold_hv        0.78184  0.26876  0.28337  0.30137
conversion  cg_high_db       ss_cold_lowrc     12.61    13.634   14.027   14.597
conversion  cg_low_db        ss_cold_lowrc     5.7593   6.2003   6.644    7.2768
conversion  step_db          ss_cold_lowrc     6.8503   7.4341   7.3831   7.3199
conversion  idd_change_pct   ss_cold_lowrc     0.00967  0.00663  0.00705  0.00561
conversion  power_mw         ss_cold_lowrc     6.0546   6.547    6.8496   6.909
flatness    cg_50_db         ss_cold_lowrc     12.493   13.523   13.915   14.482
flatness    cg_70_db         ss_cold_lowrc     12.697   13.727   14.095   14.648
flatness    cg_100_db        ss_cold_lowrc     12.884   13.913   14.244   14.776
flatness    flatness_db      ss_cold_lowrc     0.3907   0.3896   0.3293   0.2936
s11         s11_high_db      ss_cold_lowrc     -28.521  -23.09   -21.061  -21.046
s11         s11_low_db       ss_cold_lowrc     -28.524  -23.092  -21.063  -21.052
startup     settle_ns        ss_cold_lowrc     781.5    651.5    840.73   646.5
startup     idd_ma           ss_cold_lowrc     3.713    4.0213   4.2096   4.2581
loop        dm_pm_deg        ss_cold_lowrc     169      158.14   150.77   151.77
loop        dm_peak_db       ss_cold_lowrc     10.235   10.761   11.058   11.058
loop        dm_crossing_mhz  ss_cold_lowrc     16.241   924.75   1223.1   895.51
loop        cm_pm_deg        ss_cold_lowrc     133.47   136.35   139.99   139.99
loop        cm_peak_db       ss_cold_lowrc     6.9      7.457    7.908    7.909
loop        cm_crossing_mhz  ss_cold_lowrc     2.822    3.152    3.583    3.584
loop        pm_deg           ss_cold_lowrc     133.47   136.35   139.99   139.99
margins     m1_margin_mv     ss_cold_lowrc     163.07   134.17   124.58   92.012
margins     m2_margin_mv     ss_cold_lowrc     163.07   134.17   124.58   92.012
margins     m3_margin_mv     ss_cold_lowrc     48.669   67.564   76.829   103.75
margins     m4_margin_mv     ss_cold_lowrc     48.669   67.564   76.829   103.75
margins     m5_margin_mv     ss_cold_lowrc     1156.1   1157.2   1157.3   1157.4
margins     m6_margin_mv     ss_cold_lowrc     1156.1   1157.2   1157.3   1157.4
margins     m7_margin_mv     ss_cold_lowrc     1156.1   1157.2   1157.3   1157.4
margins     m8_margin_mv     ss_cold_lowrc     1156.1   1157.2   1157.3   1157.4
margins     m3_id_ma         ss_cold_lowrc     0.94828  0.99485  0.99599  1.0034
margins     m4_id_ma         ss_cold_lowrc     0.94828  0.99485  0.99599  1.0034
margins     sp_v             ss_cold_lowrc     0.14216  0.1657   0.17477  0.2014
margins     sn_v             ss_cold_lowrc     0.14216  0.1657   0.17477  0.2014
margins     vtail_v          ss_cold_lowrc     0.78238  0.79048  0.79011  0.78957
margins     master_vds_v     ss_cold_lowrc     0.78184  0.18293  0.19238  0.2085
conversion  cg_high_db       ss_hot_lowrc      10.147   10.935   12.054   12.326
conversion  cg_low_db        ss_hot_lowrc      3.9188   4.2043   5.3773   5.8516
conversion  step_db          ss_hot_lowrc      6.2284   6.7308   6.677    6.4746
conversion  idd_change_pct   ss_hot_lowrc      0.0063   0.00502  0.00503  0.00497
conversion  power_mw         ss_hot_lowrc      6.6328   7.053    7.8594   7.9
flatness    cg_50_db         ss_hot_lowrc      10.074   10.863   11.98    12.254
flatness    cg_70_db         ss_hot_lowrc      10.285   11.074   12.166   12.426
flatness    cg_100_db        ss_hot_lowrc      10.476   11.264   12.318   12.557
flatness    flatness_db      ss_hot_lowrc      0.4019   0.4012   0.3377   0.3036
s11         s11_high_db      ss_hot_lowrc      -26.134  -32.991  -32.573  -32.526
s11         s11_low_db       ss_hot_lowrc      -26.13   -32.965  -32.572  -32.549
startup     settle_ns        ss_hot_lowrc      619.5    499.5    615.5    565.5
startup     idd_ma           ss_hot_lowrc      4.072    4.3353   4.8342   4.8691
loop        dm_pm_deg        ss_hot_lowrc      146.61   150.98   160.91   160.93
loop        dm_peak_db       ss_hot_lowrc      8.669    9.108    9.84     9.84
loop        dm_crossing_mhz  ss_hot_lowrc      4.552    5.433    8.818    8.857
loop        cm_pm_deg        ss_hot_lowrc      126.54   127.9    133.33   133.33
loop        cm_peak_db       ss_hot_lowrc      5.54     5.956    6.916    6.916
loop        cm_crossing_mhz  ss_hot_lowrc      2.192    2.337    2.841    2.842
loop        pm_deg           ss_hot_lowrc      126.54   127.9    133.33   133.33
margins     m1_margin_mv     ss_hot_lowrc      138.51   110.27   102.57   65.953
margins     m2_margin_mv     ss_hot_lowrc      138.51   110.27   102.57   65.953
margins     m3_margin_mv     ss_hot_lowrc      36.728   54.653   62.096   83.23
margins     m4_margin_mv     ss_hot_lowrc      36.728   54.653   62.096   83.23
margins     m5_margin_mv     ss_hot_lowrc      1070.5   1071.2   1071.2   1071.4
margins     m6_margin_mv     ss_hot_lowrc      1070.5   1071.2   1071.2   1071.4
margins     m7_margin_mv     ss_hot_lowrc      1070.5   1071.2   1071.2   1071.4
margins     m8_margin_mv     ss_hot_lowrc      1070.5   1071.2   1071.2   1071.4
margins     m3_id_ma         ss_hot_lowrc      0.97121  0.99678  0.9974   1.0017
margins     m4_id_ma         ss_hot_lowrc      0.97121  0.99678  0.9974   1.0017
margins     sp_v             ss_hot_lowrc      0.17867  0.2025   0.2097   0.23041
margins     sn_v             ss_hot_lowrc      0.17867  0.2025   0.2097   0.23041
margins     vtail_v          ss_hot_lowrc      0.72884  0.73767  0.73729  0.73663
margins     master_vds_v     ss_hot_lowrc      0.7283   0.21493  0.22245  0.23741
conversion  cg_high_db       ff_hot_lv         9.8234   10.581   11.696   11.744
conversion  cg_low_db        ff_hot_lv         3.3965   3.5868   4.6625   4.9357
conversion  step_db          ff_hot_lv         6.4269   6.9946   7.0338   6.8081
conversion  idd_change_pct   ff_hot_lv         0.005    0.00417  0.00415  0.00416
conversion  power_mw         ff_hot_lv         6.8056   7.2155   8.0577   8.016
flatness    cg_50_db         ff_hot_lv         9.7436   10.502   11.614   11.666
flatness    cg_70_db         ff_hot_lv         9.97     10.728   11.814   11.852
flatness    cg_100_db        ff_hot_lv         10.189   10.947   11.993   12.008
flatness    flatness_db      ff_hot_lv         0.4456   0.4449   0.3793   0.3424
s11         s11_high_db      ff_hot_lv         -23.556  -27.55   -45.321  -48.828
s11         s11_low_db       ff_hot_lv         -23.552  -27.539  -44.709  -47.389
startup     settle_ns        ff_hot_lv         525.5    426.5    542.5    495.5
startup     idd_ma           ff_hot_lv         4.1783   4.4353   4.9566   4.9427
loop        dm_pm_deg        ff_hot_lv         141.55   144.5    149.84   149.85
loop        dm_peak_db       ff_hot_lv         7.752    8.145    8.747    8.747
loop        dm_crossing_mhz  ff_hot_lv         3.568    3.996    4.954    4.96
loop        cm_pm_deg        ff_hot_lv         128.12   129.47   134      134
loop        cm_peak_db       ff_hot_lv         5.673    6.062    6.877    6.877
loop        cm_crossing_mhz  ff_hot_lv         2.25     2.394    2.834    2.834
loop        pm_deg           ff_hot_lv         128.12   129.47   134      134
margins     m1_margin_mv     ff_hot_lv         213.13   185.61   177.81   130.33
margins     m2_margin_mv     ff_hot_lv         213.13   185.61   177.81   130.33
margins     m3_margin_mv     ff_hot_lv         47.313   65.859   73.463   99.628
margins     m4_margin_mv     ff_hot_lv         47.313   65.859   73.463   99.628
margins     m5_margin_mv     ff_hot_lv         1011.7   1012.4   1012.5   1012.7
margins     m6_margin_mv     ff_hot_lv         1011.7   1012.4   1012.5   1012.7
margins     m7_margin_mv     ff_hot_lv         1011.7   1012.4   1012.5   1012.7
margins     m8_margin_mv     ff_hot_lv         1011.7   1012.4   1012.5   1012.7
margins     m3_id_ma         ff_hot_lv         0.96466  0.98538  0.98602  0.99218
margins     m4_id_ma         ff_hot_lv         0.96466  0.98538  0.98602  0.99218
margins     sp_v             ff_hot_lv         0.18537  0.20942  0.21681  0.24261
margins     sn_v             ff_hot_lv         0.18537  0.20942  0.21681  0.24261
margins     vtail_v          ff_hot_lv         0.6932   0.70154  0.7012   0.70059
margins     master_vds_v     ff_hot_lv         0.69266  0.22447  0.23202  0.24729
conversion  cg_high_db       ff_hot_lv_highrc  14.216   14.562   13.376   13.565
conversion  cg_low_db        ff_hot_lv_highrc  6.247    6.0826   4.8689   5.2834
conversion  step_db          ff_hot_lv_highrc  7.9693   8.4795   8.5065   8.2812
conversion  idd_change_pct   ff_hot_lv_highrc  0.00611  0.00519  0.00354  0.00474
conversion  power_mw         ff_hot_lv_highrc  6.8899   7.1128   6.6902   6.6492
flatness    cg_50_db         ff_hot_lv_highrc  14.09    14.431   13.258   13.453
flatness    cg_70_db         ff_hot_lv_highrc  13.943   14.284   13.108   13.284
flatness    cg_100_db        ff_hot_lv_highrc  13.571   13.912   12.733   12.883
flatness    flatness_db      ff_hot_lv_highrc  0.5195   0.5189   0.5256   0.5694
s11         s11_high_db      ff_hot_lv_highrc  -20.187  -21.893  -18.037  -18.029
s11         s11_low_db       ff_hot_lv_highrc  -20.186  -21.891  -18.037  -18.037
startup     settle_ns        ff_hot_lv_highrc  758.5    686.5    827.5    593.5
startup     idd_ma           ff_hot_lv_highrc  4.2386   4.3779   4.1179   4.0995
loop        dm_pm_deg        ff_hot_lv_highrc  138.23   140.07   135.56   135.56
loop        dm_peak_db       ff_hot_lv_highrc  7.256    7.54     6.805    6.806
loop        dm_crossing_mhz  ff_hot_lv_highrc  3.147    3.373    2.844    2.845
loop        cm_pm_deg        ff_hot_lv_highrc  127.11   128.07   124.5    124.5
loop        cm_peak_db       ff_hot_lv_highrc  5.435    5.7      4.892    4.893
loop        cm_crossing_mhz  ff_hot_lv_highrc  2.163    2.256    1.979    1.979
loop        pm_deg           ff_hot_lv_highrc  127.11   128.07   124.5    124.5
margins     m1_margin_mv     ff_hot_lv_highrc  148.53   124.83   104.67   54.53
margins     m2_margin_mv     ff_hot_lv_highrc  148.53   124.83   104.67   54.53
margins     m3_margin_mv     ff_hot_lv_highrc  105.24   124.83   144.22   173.74
margins     m4_margin_mv     ff_hot_lv_highrc  105.24   124.83   144.22   173.74
margins     m5_margin_mv     ff_hot_lv_highrc  1012.9   1012.5   1012.5   1012.7
margins     m6_margin_mv     ff_hot_lv_highrc  1012.9   1012.5   1012.5   1012.7
margins     m7_margin_mv     ff_hot_lv_highrc  1012.9   1012.5   1012.5   1012.7
margins     m8_margin_mv     ff_hot_lv_highrc  1012.9   1012.5   1012.5   1012.7
margins     m3_id_ma         ff_hot_lv_highrc  0.99885  0.98851  0.98898  0.99235
margins     m4_id_ma         ff_hot_lv_highrc  0.99885  0.98851  0.98898  0.99235
margins     sp_v             ff_hot_lv_highrc  0.24337  0.26708  0.28616  0.31541
margins     sn_v             ff_hot_lv_highrc  0.24337  0.26708  0.28616  0.31541
margins     vtail_v          ff_hot_lv_highrc  0.6932   0.69943  0.69891  0.69845
margins     master_vds_v     ff_hot_lv_highrc  0.69266  0.28339  0.30299  0.32225
conversion  cg_high_db       ff_cold_highrc    18.549   18.953   16.988   17.492
conversion  cg_low_db        ff_cold_highrc    9.6418   9.487    7.5068   8.011
conversion  step_db          ff_cold_highrc    8.9068   9.4663   9.4816   9.4813
conversion  idd_change_pct   ff_cold_highrc    0.00737  0.00665  0.00537  0.00661
conversion  power_mw         ff_cold_highrc    8.3499   8.7159   7.6682   7.594
flatness    cg_50_db         ff_cold_highrc    18.341   18.738   16.808   17.289
flatness    cg_70_db         ff_cold_highrc    18.213   18.611   16.676   17.138
flatness    cg_100_db        ff_cold_highrc    17.873   18.271   16.332   16.766
flatness    flatness_db      ff_cold_highrc    0.4677   0.4669   0.4755   0.5231
s11         s11_high_db      ff_cold_highrc    -26.191  -23.329  -37.412  -37.181
s11         s11_low_db       ff_cold_highrc    -26.192  -23.331  -37.349  -37.455
startup     settle_ns        ff_cold_highrc    776.5    701.5    905.7    642.5
startup     idd_ma           ff_cold_highrc    4.206    4.3918   3.8629   3.8327
loop        dm_pm_deg        ff_cold_highrc    165.95   173.46   151.09   151.08
loop        dm_peak_db       ff_cold_highrc    10.017   10.314   9.036    9.037
loop        dm_crossing_mhz  ff_cold_highrc    12.166   219.64   5.373    5.38
loop        cm_pm_deg        ff_cold_highrc    137.9    139.65   130.87   130.87
loop        cm_peak_db       ff_cold_highrc    7.441    7.73     6.293    6.294
loop        cm_crossing_mhz  ff_cold_highrc    3.213    3.429    2.524    2.524
loop        pm_deg           ff_cold_highrc    137.9    139.65   130.87   130.87
margins     m1_margin_mv     ff_cold_highrc    399.76   373.46   359.74   323.18
margins     m2_margin_mv     ff_cold_highrc    399.76   373.46   359.74   323.18
margins     m3_margin_mv     ff_cold_highrc    162.17   184.55   197.97   219.02
margins     m4_margin_mv     ff_cold_highrc    162.17   184.55   197.97   219.02
margins     m5_margin_mv     ff_cold_highrc    1190.7   1190.7   1190.7   1190.7
margins     m6_margin_mv     ff_cold_highrc    1190.7   1190.7   1190.7   1190.7
margins     m7_margin_mv     ff_cold_highrc    1190.7   1190.7   1190.7   1190.7
margins     m8_margin_mv     ff_cold_highrc    1190.7   1190.7   1190.7   1190.7
margins     m3_id_ma         ff_cold_highrc    0.99095  0.99126  0.99133  0.9924
margins     m4_id_ma         ff_cold_highrc    0.99095  0.99126  0.99133  0.9924
margins     sp_v             ff_cold_highrc    0.25265  0.27813  0.29141  0.31232
margins     sn_v             ff_cold_highrc    0.25265  0.27813  0.29141  0.31232
margins     vtail_v          ff_cold_highrc    0.74741  0.7529   0.75265  0.75234
margins     master_vds_v     ff_cold_highrc    0.74687  0.2822   0.29548  0.31274
conversion  lo_high_mv       ss_cold_hv        absent   absent   absent   0.0986
conversion  lo_low_mv        ss_cold_hv        absent   absent   absent   0.0642
flatness    cg_low_50_db     ss_cold_hv        absent   absent   absent   8.3759
flatness    cg_low_70_db     ss_cold_hv        absent   absent   absent   8.2047
flatness    cg_low_100_db    ss_cold_hv        absent   absent   absent   7.8108
flatness    flatness_low_db  ss_cold_hv        absent   absent   absent   0.5651
conversion  lo_high_mv       ss_cold_lowrc     absent   absent   absent   0.0781
conversion  lo_low_mv        ss_cold_lowrc     absent   absent   absent   0.0633
flatness    cg_low_50_db     ss_cold_lowrc     absent   absent   absent   7.2384
flatness    cg_low_70_db     ss_cold_lowrc     absent   absent   absent   7.4036
flatness    cg_low_100_db    ss_cold_lowrc     absent   absent   absent   7.5346
flatness    flatness_low_db  ss_cold_lowrc     absent   absent   absent   0.2962
conversion  lo_high_mv       ss_hot_lowrc      absent   absent   absent   0.0697
conversion  lo_low_mv        ss_hot_lowrc      absent   absent   absent   0.0575
flatness    cg_low_50_db     ss_hot_lowrc      absent   absent   absent   5.8266
flatness    cg_low_70_db     ss_hot_lowrc      absent   absent   absent   5.9982
flatness    cg_low_100_db    ss_hot_lowrc      absent   absent   absent   6.1323
flatness    flatness_low_db  ss_hot_lowrc      absent   absent   absent   0.3057
conversion  lo_high_mv       ff_hot_lv         absent   absent   absent   0.0753
conversion  lo_low_mv        ff_hot_lv         absent   absent   absent   0.061
flatness    cg_low_50_db     ff_hot_lv         absent   absent   absent   4.9055
flatness    cg_low_70_db     ff_hot_lv         absent   absent   absent   5.0909
flatness    cg_low_100_db    ff_hot_lv         absent   absent   absent   5.2498
flatness    flatness_low_db  ff_hot_lv         absent   absent   absent   0.3442
conversion  lo_high_mv       ff_hot_lv_highrc  absent   absent   absent   0.0931
conversion  lo_low_mv        ff_hot_lv_highrc  absent   absent   absent   0.0636
flatness    cg_low_50_db     ff_hot_lv_highrc  absent   absent   absent   5.2411
flatness    cg_low_70_db     ff_hot_lv_highrc  absent   absent   absent   5.0677
flatness    cg_low_100_db    ff_hot_lv_highrc  absent   absent   absent   4.6633
flatness    flatness_low_db  ff_hot_lv_highrc  absent   absent   absent   0.5778
conversion  lo_high_mv       ff_cold_highrc    absent   absent   absent   0.1023
conversion  lo_low_mv        ff_cold_highrc    absent   absent   absent   0.0667
flatness    cg_low_50_db     ff_cold_highrc    absent   absent   absent   7.9615
flatness    cg_low_70_db     ff_cold_highrc    absent   absent   absent   7.8055
flatness    cg_low_100_db    ff_cold_highrc    absent   absent   absent   7.4296
flatness    flatness_low_db  ff_cold_highrc    absent   absent   absent   0.5319
==========  ===============  ================  =======  =======  =======  =======

.. end of the written table
