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
=======  =======  ==========================================================

A third column will hold the run on the merged design, in which upmix_core
is drawn and extracted. The margins bench keeps the schematic core there.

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

The project row gain_step_crossing in signoff/upmix.toml holds the step with
its seeds at ff, 1.62 V and 85 C with low R and C, which a row can reach as
ff_cold at the other end of both ranges. There,
``signoff sim signoff/upmix.toml conversion --corner ff_cold`` gives 6.80 to
7.12 dB over the seeds (schematic, f697f6f). ss_hot_lowrc, the true low end,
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

Part of the gain in margin does not come from the match itself. With the
master at a low Vds, VTAIL rises by 5 to 9 mV, and the VPB branch, which
mirrors VTAIL with its drain at VPB, carries more current. The IF
amplifier's head current and the replica that sets VBG follow it, so SP and
SN rise by 23 to 26 mV and the pair loses 24 to 29 mV of margin (110 mV at
worst, at ss_hot_lowrc). The supply current at the operating point rises by
0.14 to 0.31 mA (startup bench), of which the tails take at most 0.1 mA.
A change of the VPB branch will move SP again, so the margins bench must be
read again on the merged design.

Other figures
-------------

Every other figure holds its limit at every crossing in both columns. The
higher IF amplifier current moves S11 by up to 7 dB either way (worst
-21.7 dB, ss_cold_hv) and raises the conversion gain by 0.3 to 1.0 dB. The
loop bench's crossing frequency is that of the crossing with the least
margin, so from one corner to the next it moves between crossings from a
few MHz to about 1 GHz, while the worst margin stays above 126 degrees.

Figures
-------

.. written by scripts/crossings.tcl

==========  ===============  ================  =======  =======
bench       figure           corner            before   step
==========  ===============  ================  =======  =======
conversion  cg_high_db       ss_cold_hv        18.526   18.998
conversion  cg_low_db        ss_cold_hv        9.7091   9.6975
conversion  step_db          ss_cold_hv        8.8168   9.3009
conversion  idd_change_pct   ss_cold_hv        0.00813  0.00704
conversion  power_mw         ss_cold_hv        8.1623   8.5207
flatness    cg_50_db         ss_cold_hv        18.319   18.784
flatness    cg_70_db         ss_cold_hv        18.171   18.636
flatness    cg_100_db        ss_cold_hv        17.803   18.269
flatness    flatness_db      ss_cold_hv        0.5156   0.5152
s11         s11_high_db      ss_cold_hv        -24.386  -21.745
s11         s11_low_db       ss_cold_hv        -24.388  -21.748
startup     settle_ns        ss_cold_hv        869.5    779.5
startup     idd_ma           ss_cold_hv        4.113    4.2949
loop        dm_pm_deg        ss_cold_hv        163.18   153.04
loop        dm_peak_db       ss_cold_hv        10.599   10.944
loop        dm_crossing_mhz  ss_cold_hv        626.19   1030
loop        cm_pm_deg        ss_cold_hv        136.8    138.78
loop        cm_peak_db       ss_cold_hv        7.435    7.763
loop        cm_crossing_mhz  ss_cold_hv        3.181    3.422
loop        pm_deg           ss_cold_hv        136.8    138.78
margins     m1_margin_mv     ss_cold_hv        318.9    292.49
margins     m2_margin_mv     ss_cold_hv        318.9    292.49
margins     m3_margin_mv     ss_cold_hv        146.26   168.45
margins     m4_margin_mv     ss_cold_hv        146.26   168.45
margins     m5_margin_mv     ss_cold_hv        1264     1264
margins     m6_margin_mv     ss_cold_hv        1264     1264
margins     m7_margin_mv     ss_cold_hv        1264     1264
margins     m8_margin_mv     ss_cold_hv        1264     1264
margins     m3_id_ma         ss_cold_hv        1.0048   1.0059
margins     m4_id_ma         ss_cold_hv        1.0048   1.0059
margins     sp_v             ss_cold_hv        0.23984  0.2653
margins     sn_v             ss_cold_hv        0.23984  0.2653
margins     vtail_v          ss_cold_hv        0.78238  0.78807
margins     master_vds_v     ss_cold_hv        0.78184  0.26876
conversion  cg_high_db       ss_cold_lowrc     12.61    13.634
conversion  cg_low_db        ss_cold_lowrc     5.7593   6.2003
conversion  step_db          ss_cold_lowrc     6.8503   7.4341
conversion  idd_change_pct   ss_cold_lowrc     0.00967  0.00663
conversion  power_mw         ss_cold_lowrc     6.0546   6.547
flatness    cg_50_db         ss_cold_lowrc     12.493   13.523
flatness    cg_70_db         ss_cold_lowrc     12.697   13.727
flatness    cg_100_db        ss_cold_lowrc     12.884   13.913
flatness    flatness_db      ss_cold_lowrc     0.3907   0.3896
s11         s11_high_db      ss_cold_lowrc     -28.521  -23.09
s11         s11_low_db       ss_cold_lowrc     -28.524  -23.092
startup     settle_ns        ss_cold_lowrc     781.5    651.5
startup     idd_ma           ss_cold_lowrc     3.713    4.0213
loop        dm_pm_deg        ss_cold_lowrc     169      158.14
loop        dm_peak_db       ss_cold_lowrc     10.235   10.761
loop        dm_crossing_mhz  ss_cold_lowrc     16.241   924.75
loop        cm_pm_deg        ss_cold_lowrc     133.47   136.35
loop        cm_peak_db       ss_cold_lowrc     6.9      7.457
loop        cm_crossing_mhz  ss_cold_lowrc     2.822    3.152
loop        pm_deg           ss_cold_lowrc     133.47   136.35
margins     m1_margin_mv     ss_cold_lowrc     163.07   134.17
margins     m2_margin_mv     ss_cold_lowrc     163.07   134.17
margins     m3_margin_mv     ss_cold_lowrc     48.669   67.564
margins     m4_margin_mv     ss_cold_lowrc     48.669   67.564
margins     m5_margin_mv     ss_cold_lowrc     1156.1   1157.2
margins     m6_margin_mv     ss_cold_lowrc     1156.1   1157.2
margins     m7_margin_mv     ss_cold_lowrc     1156.1   1157.2
margins     m8_margin_mv     ss_cold_lowrc     1156.1   1157.2
margins     m3_id_ma         ss_cold_lowrc     0.94828  0.99485
margins     m4_id_ma         ss_cold_lowrc     0.94828  0.99485
margins     sp_v             ss_cold_lowrc     0.14216  0.1657
margins     sn_v             ss_cold_lowrc     0.14216  0.1657
margins     vtail_v          ss_cold_lowrc     0.78238  0.79048
margins     master_vds_v     ss_cold_lowrc     0.78184  0.18293
conversion  cg_high_db       ss_hot_lowrc      10.147   10.935
conversion  cg_low_db        ss_hot_lowrc      3.9188   4.2043
conversion  step_db          ss_hot_lowrc      6.2284   6.7308
conversion  idd_change_pct   ss_hot_lowrc      0.0063   0.00502
conversion  power_mw         ss_hot_lowrc      6.6328   7.053
flatness    cg_50_db         ss_hot_lowrc      10.074   10.863
flatness    cg_70_db         ss_hot_lowrc      10.285   11.074
flatness    cg_100_db        ss_hot_lowrc      10.476   11.264
flatness    flatness_db      ss_hot_lowrc      0.4019   0.4012
s11         s11_high_db      ss_hot_lowrc      -26.134  -32.991
s11         s11_low_db       ss_hot_lowrc      -26.13   -32.965
startup     settle_ns        ss_hot_lowrc      619.5    499.5
startup     idd_ma           ss_hot_lowrc      4.072    4.3353
loop        dm_pm_deg        ss_hot_lowrc      146.61   150.98
loop        dm_peak_db       ss_hot_lowrc      8.669    9.108
loop        dm_crossing_mhz  ss_hot_lowrc      4.552    5.433
loop        cm_pm_deg        ss_hot_lowrc      126.54   127.9
loop        cm_peak_db       ss_hot_lowrc      5.54     5.956
loop        cm_crossing_mhz  ss_hot_lowrc      2.192    2.337
loop        pm_deg           ss_hot_lowrc      126.54   127.9
margins     m1_margin_mv     ss_hot_lowrc      138.51   110.27
margins     m2_margin_mv     ss_hot_lowrc      138.51   110.27
margins     m3_margin_mv     ss_hot_lowrc      36.728   54.653
margins     m4_margin_mv     ss_hot_lowrc      36.728   54.653
margins     m5_margin_mv     ss_hot_lowrc      1070.5   1071.2
margins     m6_margin_mv     ss_hot_lowrc      1070.5   1071.2
margins     m7_margin_mv     ss_hot_lowrc      1070.5   1071.2
margins     m8_margin_mv     ss_hot_lowrc      1070.5   1071.2
margins     m3_id_ma         ss_hot_lowrc      0.97121  0.99678
margins     m4_id_ma         ss_hot_lowrc      0.97121  0.99678
margins     sp_v             ss_hot_lowrc      0.17867  0.2025
margins     sn_v             ss_hot_lowrc      0.17867  0.2025
margins     vtail_v          ss_hot_lowrc      0.72884  0.73767
margins     master_vds_v     ss_hot_lowrc      0.7283   0.21493
conversion  cg_high_db       ff_hot_lv         9.8234   10.581
conversion  cg_low_db        ff_hot_lv         3.3965   3.5868
conversion  step_db          ff_hot_lv         6.4269   6.9946
conversion  idd_change_pct   ff_hot_lv         0.005    0.00417
conversion  power_mw         ff_hot_lv         6.8056   7.2155
flatness    cg_50_db         ff_hot_lv         9.7436   10.502
flatness    cg_70_db         ff_hot_lv         9.97     10.728
flatness    cg_100_db        ff_hot_lv         10.189   10.947
flatness    flatness_db      ff_hot_lv         0.4456   0.4449
s11         s11_high_db      ff_hot_lv         -23.556  -27.55
s11         s11_low_db       ff_hot_lv         -23.552  -27.539
startup     settle_ns        ff_hot_lv         525.5    426.5
startup     idd_ma           ff_hot_lv         4.1783   4.4353
loop        dm_pm_deg        ff_hot_lv         141.55   144.5
loop        dm_peak_db       ff_hot_lv         7.752    8.145
loop        dm_crossing_mhz  ff_hot_lv         3.568    3.996
loop        cm_pm_deg        ff_hot_lv         128.12   129.47
loop        cm_peak_db       ff_hot_lv         5.673    6.062
loop        cm_crossing_mhz  ff_hot_lv         2.25     2.394
loop        pm_deg           ff_hot_lv         128.12   129.47
margins     m1_margin_mv     ff_hot_lv         213.13   185.61
margins     m2_margin_mv     ff_hot_lv         213.13   185.61
margins     m3_margin_mv     ff_hot_lv         47.313   65.859
margins     m4_margin_mv     ff_hot_lv         47.313   65.859
margins     m5_margin_mv     ff_hot_lv         1011.7   1012.4
margins     m6_margin_mv     ff_hot_lv         1011.7   1012.4
margins     m7_margin_mv     ff_hot_lv         1011.7   1012.4
margins     m8_margin_mv     ff_hot_lv         1011.7   1012.4
margins     m3_id_ma         ff_hot_lv         0.96466  0.98538
margins     m4_id_ma         ff_hot_lv         0.96466  0.98538
margins     sp_v             ff_hot_lv         0.18537  0.20942
margins     sn_v             ff_hot_lv         0.18537  0.20942
margins     vtail_v          ff_hot_lv         0.6932   0.70154
margins     master_vds_v     ff_hot_lv         0.69266  0.22447
conversion  cg_high_db       ff_hot_lv_highrc  14.216   14.562
conversion  cg_low_db        ff_hot_lv_highrc  6.247    6.0826
conversion  step_db          ff_hot_lv_highrc  7.9693   8.4795
conversion  idd_change_pct   ff_hot_lv_highrc  0.00611  0.00519
conversion  power_mw         ff_hot_lv_highrc  6.8899   7.1128
flatness    cg_50_db         ff_hot_lv_highrc  14.09    14.431
flatness    cg_70_db         ff_hot_lv_highrc  13.943   14.284
flatness    cg_100_db        ff_hot_lv_highrc  13.571   13.912
flatness    flatness_db      ff_hot_lv_highrc  0.5195   0.5189
s11         s11_high_db      ff_hot_lv_highrc  -20.187  -21.893
s11         s11_low_db       ff_hot_lv_highrc  -20.186  -21.891
startup     settle_ns        ff_hot_lv_highrc  758.5    686.5
startup     idd_ma           ff_hot_lv_highrc  4.2386   4.3779
loop        dm_pm_deg        ff_hot_lv_highrc  138.23   140.07
loop        dm_peak_db       ff_hot_lv_highrc  7.256    7.54
loop        dm_crossing_mhz  ff_hot_lv_highrc  3.147    3.373
loop        cm_pm_deg        ff_hot_lv_highrc  127.11   128.07
loop        cm_peak_db       ff_hot_lv_highrc  5.435    5.7
loop        cm_crossing_mhz  ff_hot_lv_highrc  2.163    2.256
loop        pm_deg           ff_hot_lv_highrc  127.11   128.07
margins     m1_margin_mv     ff_hot_lv_highrc  148.53   124.83
margins     m2_margin_mv     ff_hot_lv_highrc  148.53   124.83
margins     m3_margin_mv     ff_hot_lv_highrc  105.24   124.83
margins     m4_margin_mv     ff_hot_lv_highrc  105.24   124.83
margins     m5_margin_mv     ff_hot_lv_highrc  1012.9   1012.5
margins     m6_margin_mv     ff_hot_lv_highrc  1012.9   1012.5
margins     m7_margin_mv     ff_hot_lv_highrc  1012.9   1012.5
margins     m8_margin_mv     ff_hot_lv_highrc  1012.9   1012.5
margins     m3_id_ma         ff_hot_lv_highrc  0.99885  0.98851
margins     m4_id_ma         ff_hot_lv_highrc  0.99885  0.98851
margins     sp_v             ff_hot_lv_highrc  0.24337  0.26708
margins     sn_v             ff_hot_lv_highrc  0.24337  0.26708
margins     vtail_v          ff_hot_lv_highrc  0.6932   0.69943
margins     master_vds_v     ff_hot_lv_highrc  0.69266  0.28339
conversion  cg_high_db       ff_cold_highrc    18.549   18.953
conversion  cg_low_db        ff_cold_highrc    9.6418   9.487
conversion  step_db          ff_cold_highrc    8.9068   9.4663
conversion  idd_change_pct   ff_cold_highrc    0.00737  0.00665
conversion  power_mw         ff_cold_highrc    8.3499   8.7159
flatness    cg_50_db         ff_cold_highrc    18.341   18.738
flatness    cg_70_db         ff_cold_highrc    18.213   18.611
flatness    cg_100_db        ff_cold_highrc    17.873   18.271
flatness    flatness_db      ff_cold_highrc    0.4677   0.4669
s11         s11_high_db      ff_cold_highrc    -26.191  -23.329
s11         s11_low_db       ff_cold_highrc    -26.192  -23.331
startup     settle_ns        ff_cold_highrc    776.5    701.5
startup     idd_ma           ff_cold_highrc    4.206    4.3918
loop        dm_pm_deg        ff_cold_highrc    165.95   173.46
loop        dm_peak_db       ff_cold_highrc    10.017   10.314
loop        dm_crossing_mhz  ff_cold_highrc    12.166   219.64
loop        cm_pm_deg        ff_cold_highrc    137.9    139.65
loop        cm_peak_db       ff_cold_highrc    7.441    7.73
loop        cm_crossing_mhz  ff_cold_highrc    3.213    3.429
loop        pm_deg           ff_cold_highrc    137.9    139.65
margins     m1_margin_mv     ff_cold_highrc    399.76   373.46
margins     m2_margin_mv     ff_cold_highrc    399.76   373.46
margins     m3_margin_mv     ff_cold_highrc    162.17   184.55
margins     m4_margin_mv     ff_cold_highrc    162.17   184.55
margins     m5_margin_mv     ff_cold_highrc    1190.7   1190.7
margins     m6_margin_mv     ff_cold_highrc    1190.7   1190.7
margins     m7_margin_mv     ff_cold_highrc    1190.7   1190.7
margins     m8_margin_mv     ff_cold_highrc    1190.7   1190.7
margins     m3_id_ma         ff_cold_highrc    0.99095  0.99126
margins     m4_id_ma         ff_cold_highrc    0.99095  0.99126
margins     sp_v             ff_cold_highrc    0.25265  0.27813
margins     sn_v             ff_cold_highrc    0.25265  0.27813
margins     vtail_v          ff_cold_highrc    0.74741  0.7529
margins     master_vds_v     ff_cold_highrc    0.74687  0.2822
==========  ===============  ================  =======  =======

.. end of the written table
