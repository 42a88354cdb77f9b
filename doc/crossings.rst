Crossings
=========

The locked corners pair slow transistors with high resistors and capacitors
and fast transistors with low ones, each at fixed ends of supply and
temperature. The specification's ranges allow the other combinations as
well, so each block's shortest bench is also run at six crossings, for both
products. bench/crossing_corners.toml defines the crossings once, and the
two crossing configurations include it: bench/crossings.toml for upmix and
bench/crossings_iq.toml for the I/Q pair upmix_iq. CI never runs them.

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

For upmix the benches are s11 and loop for the IF amplifier, conversion for
the core and the bias, flatness for the tank, startup for the whole mixer,
and margins, an operating point of the whole mixer with the LO idle at its
mean. That is the LO crossing, where both quad halves share the current and
the pair's drains sit lowest. The margins bench prints Vds less Vdsat of the
pair (m1, m2), the tails (m3, m4) and the quad (m5 to m8) in mV, the tail
currents, SP and SN, VTAIL and the Vds of the tail master. It reads devices
by instance name, which an extracted netlist renumbers, so it always runs
with ``--schematic``.

For upmix_iq the benches are iq_conversion, iq_flatness, iq_s11 and
iq_startup, the same as in signoff/upmix_iq.toml. That configuration lists
upmix_iqcore rather than upmix_core, because a listed parent hides its
child's layout, and so does bench/crossings_iq.toml. The tank bench iq_tank
is left out. Its row holds the tank's tuning at tt alone, because the centre
moves with the MIM and device corners by design, and iq_flatness judges the
band at every crossing.

Both conversion benches are also run over the 10 fixed mismatch seeds (seeds
1 to 10) at the two ends of the gain step, ss_hot_lowrc and ff_cold_highrc.
The rows with samples in each crossing configuration name the figures kept
from those runs. They have no limit and gate nothing, because the record is
judged against the rows of signoff/upmix.toml and signoff/upmix_iq.toml.

Running them
------------

``make crossings`` builds the layouts and runs every bench of both
configurations at every crossing, one ``signoff sim`` at a time with
``--samples 0``. It then runs each bench that a row with samples names once
more, as ``signoff sim CONFIG BENCH -j 1``, which simulates every seed of
those rows at their corners. scripts/crossings.tcl collects each printed
figure into build/crossings/table.txt, with one log a run under
build/crossings/logs/. For the seed runs it reads each seed's figure from the
run's spec/values.csv and keeps the lowest and the highest with their seeds.
Bench names differ between the two configurations, so the bench column tells
the products apart, and a bench named in both stops the run before it
starts.

A run that exits with an error, prints no figure or prints something that is
not a number is written as FAIL, and so is a seed run whose values.csv lacks
a row, holds a value that is not a number, or misses a seed or holds one
beyond the count. The target then fails. To add a run to this record as a
new column, run ``make crossings`` and then
``tclsh scripts/crossings.tcl record LABEL``. In the table at the end, FAIL
marks a run that failed and ``absent`` a figure that a run did not print.

Only the drawn column is on today's cells. The four columns before it are
kept as history. They were run on earlier cells, with only the core
extracted or none, and hold upmix alone.

=======  =======  =======  ====================================================
column   commit   cells    netlists
=======  =======  =======  ====================================================
before   0d55f36  earlier  schematic of every cell, unchanged since 4c8a9a1
step     f697f6f  earlier  schematic of every cell, after the repair of the
                           step and the tails
merged   3f0ea62  earlier  upmix_core extracted from its layout (capacitance
                           only), every other cell schematic, with the IF
                           amplifier's constant-gm head and the bias of the
                           merged design, and the margins bench on the
                           schematic core
pair     932ab7a  earlier  upmix_core's merged extraction (capacitance only),
                           every other cell schematic, with the pair four
                           times the area, the degeneration re-centred to
                           132 ohm a half, the start-up of the VBG loop and
                           the shorter transients, and the margins bench on
                           the schematic core
drawn    0d84b27  today's  upmix and upmix_iq, with upmix_core (upmix_iqcore
                           for the I/Q pair), upmix_ifamp, upmix_bias and
                           upmix_lobias each from the merged extraction of
                           its layout that ``make layout`` writes to
                           build/merged/ (capacitance only), upmix_tank and
                           upmix_iqtank schematic, and the margins bench on
                           every cell's schematic
=======  =======  =======  ====================================================

Conversion gain
---------------

In the drawn column cg_high of upmix runs from 11.71 dB (ff_hot_lv) to
17.62 dB (ss_cold_hv). The conversion bench gives 14.95 dB at tt on the same
netlists (``signoff sim signoff/upmix.toml conversion --corner tt``, 0d84b27),
so the worst crossing lies 3.25 dB under typical. The single-sideband gain
of the I/Q pair in high mode (ssb_high_db) runs from 17.19 dB (ff_hot_lv) to
23.15 dB (ss_cold_hv), 3.17 dB under the 20.36 dB of
``signoff sim signoff/upmix_iq.toml iq_conversion --corner tt`` on the same
netlists. Both hold the 5 dB minimum of cg_high and iq_ssb_gain_high with
more than 6 dB to spare. The low mode is lowest at ff_hot_lv too, with
4.87 dB for upmix and 10.39 dB for the pair.

On earlier cells, before the repairs, cg_high ran from 9.82 dB (ff_hot_lv)
to 18.55 dB (ff_cold_highrc). The IF amplifier's gain followed the poly
corner, because its gm was fixed by IREF while its feedback resistor was
not. Since the merged column the head source is fed by a constant-gm
reference built on copies of the feedback resistor, and cg_high ran from
11.70 dB to 16.99 dB there (2.95 dB under the 14.65 dB of the sign-off run
of 3f0ea62 at tt) and from 11.74 dB to 17.69 dB in the pair column (3.26 dB
under 15.00 dB). The attempts that led there are in doc/failures.rst.

Gain step
---------

The step is lowest where the pair's gm is lowest against a low resistor
(hot, low R) and highest where a cold pair meets a high resistor. On today's
cells the lowest point over both products is seed 8 of upmix at
ss_hot_lowrc, 6.40 dB, which is 0.40 dB above the 6 dB minimum. It comes
from the seed run of make crossings at 0d84b27
(``signoff sim bench/crossings.toml conversion -j 1``, 10 seeds at
ss_hot_lowrc and ff_cold_highrc, every transistor block extracted). The I/Q
pair's lowest is 6.45 dB, on its seed 8 at the same crossing. The highest
point is seed 5 of upmix at ff_cold_highrc, 9.65 dB, 0.35 dB under the
10 dB maximum.

The table gives the nominal step and the range over the 10 seeds (seed in
parentheses), from the drawn column.

==============  ==========  ====================  =============  ====================
corner          upmix (dB)  upmix, seeds (dB)     upmix_iq (dB)  upmix_iq, seeds (dB)
==============  ==========  ====================  =============  ====================
ss_hot_lowrc    6.50        6.40 (8) to 6.58 (5)  6.49           6.45 (8) to 6.56 (7)
ff_cold_highrc  9.50        9.36 (8) to 9.65 (5)  9.45           9.40 (8) to 9.61 (7)
==============  ==========  ====================  =============  ====================

The other crossings lie between these ends. The nominal step is 6.83 dB
(upmix) and 6.81 dB (upmix_iq) at ff_hot_lv, which is the crossing that the
project row gain_step_crossing of signoff/upmix.toml holds with its seeds, as
ff_cold at the other end of both ranges. ss_hot_lowrc, the true low end,
pairs ss with low R and C, which no locked corner does, so only this record
holds it.

The step of each product rests on the same core and bias, and the two agree
within 0.06 dB nominally at every crossing. Over the seeds the pair spreads
less, 0.11 dB at ss_hot_lowrc and 0.21 dB at ff_cold_highrc against 0.18
and 0.30 dB for upmix.

The record on earlier cells shows how the step was brought there. Before the
repair the low end was ss_hot_lowrc at 6.23 dB, a little under ff_hot_lv at
6.43 dB, and over the 10 fixed mismatch seeds ss_hot_lowrc fell to 5.90 dB,
under the 6 dB minimum. The high end was ff_cold_highrc at 8.91 dB.

Two changes re-centred and narrowed it. Most of the spread over the seeds
came from the mismatch of the two res_generic_po halves (2 um by 5.4 um,
about 3.6 percent each), so each half was made 6 um wide, which cut the
sigma of the step over the seeds at ff_hot_lv from 0.21 to 0.11 dB at the
same resistance (conversion bench, schematic, with the old tails). The
halves were then lengthened to 18.15 um, 147 ohm each at tt, for equal
margin to the lowest seed at ss_hot_lowrc and to the nominal step at
ff_cold_highrc. Scaling R moves both ends by one factor, so the spread
between the corners stayed about 2.7 dB. The tail repair below also raised
the tail current at the low-R corners by 2 to 5 percent, which lifted the
low end.

The table gives the nominal step and the range over the 10 seeds on those
earlier cells, from the conversion bench on the schematic netlists of each
column's cells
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

In the step column both ends kept about 0.53 dB, judged on the lowest seed
at ss_hot_lowrc (6.53 dB) and the nominal step at ff_cold_highrc (9.47 dB).
In the merged column (extracted core, other cells schematic) the nominal
step ran from 6.68 dB (ss_hot_lowrc) to 9.48 dB (ff_cold_highrc), and over
the 10 seeds (63e7919, whose circuit 3f0ea62 keeps) ss_hot_lowrc gave 6.52
to 6.74 dB and ff_cold_highrc 9.41 to 9.56 dB. The larger pair of the pair
column follows mobility more than the old, velocity-saturated one, so the
spread between the crossings grew to 3.0 dB, and the halves were shortened
to 16.3 um (132 ohm at tt) for equal margin again. There the nominal step
ran from 6.47 dB to 9.48 dB, and over the 10 seeds (extracted core,
932ab7a) ss_hot_lowrc gave 6.36 to 6.53 dB and ff_cold_highrc 9.35 to
9.58 dB. With every block drawn the low end rose by 0.02 dB nominally and
0.04 dB on the lowest seed, and the high end by 0.02 dB nominally and
0.07 dB on the highest seed.

Other conversion figures over the seeds
---------------------------------------

The seed runs keep every figure that the conversion benches print. The
tables give the nominal value of the drawn column and the range over the
10 seeds, seeds in parentheses.

==============  ============  =========================  ==============  =========================
upmix           ss_hot_lowrc  seeds                      ff_cold_highrc  seeds
==============  ============  =========================  ==============  =========================
cg_high (dB)    12.26         11.40 (2) to 12.82 (3)     17.45           16.20 (2) to 18.20 (3)
cg_low (dB)     5.76          5.00 (2) to 6.29 (3)       7.95            6.82 (2) to 8.62 (3)
idd_change (%)  0.0050        0.0041 (9) to 0.0062 (10)  0.0066          0.0060 (9) to 0.0074 (10)
power (mW)      7.95          7.45 (2) to 8.33 (3)       7.57            7.00 (2) to 8.00 (3)
LO, high (mV)   0.07          0.63 (5) to 9.69 (4)       0.11            1.15 (5) to 16.30 (4)
LO, low (mV)    0.06          0.24 (5) to 5.88 (4)       0.07            0.73 (5) to 8.23 (4)
==============  ============  =========================  ==============  =========================

==============  ============  ========================  ==============  ========================
upmix_iq        ss_hot_lowrc  seeds                     ff_cold_highrc  seeds
==============  ============  ========================  ==============  ========================
ssb_high (dB)   17.86         17.40 (8) to 18.45 (7)    22.88           22.26 (8) to 23.66 (7)
ssb_low (dB)    11.38         10.95 (8) to 11.89 (7)    13.44           12.86 (8) to 14.06 (5)
irr_high (dB)   76.43         36.47 (4) to 53.65 (5)    83.01           36.44 (4) to 56.64 (5)
irr_low (dB)    81.84         36.19 (6) to 48.93 (7)    81.42           36.27 (6) to 49.57 (7)
idd_change (%)  0.0081        0.0076 (5) to 0.0108 (3)  0.0091          0.0089 (5) to 0.0104 (3)
power (mW)      15.47         14.94 (8) to 16.16 (7)    14.70           14.16 (8) to 15.61 (7)
LO, high (dBc)  -69.89        -45.16 (2) to -28.77 (8)  -71.91          -46.40 (2) to -29.99 (8)
LO, low (dBc)   -62.90        -56.73 (2) to -28.40 (8)  -63.57          -49.61 (2) to -29.15 (8)
==============  ============  ========================  ==============  ========================

Every figure that a row holds at every corner keeps its limit on every seed
at both crossings: the gain step, cg_high and ssb_high, the supply current
change and the pair's image rejection, which stays at 36.19 dB or more
against 30 dB. Two figures whose rows hold at tt alone go past those limits
here on one seed each. The LO at the output of upmix reaches 16.30 mV in
high mode on seed 4 at ff_cold_highrc, above the 13 mV of
carrier_leakage_high, which holds over the seeds at tt. That is 1.96 dB
above the limit, while the wanted sideband is 2.50 dB above tt there too
(nominal cg_high of 17.45 dB against 14.95 dB). The pair's power reaches
16.16 mW on seed 7 at ss_hot_lowrc, above the 16 mW of iq_power, which holds
at tt alone, as the mixer's power row does. The pair's LO at the output
stays at -28.40 dBc or under in both modes, inside the -25 dBc and -20 dBc
of its leakage rows at tt.

Tails
-----

The margins bench runs on the schematics, so the drawn column gives the
same figures as the pair column to the printed digits. The tails keep
83.2 mV or more (ss_hot_lowrc), the pair 54.5 mV or more
(ff_hot_lv_highrc), the tail currents run from 0.992 to 1.007 mA, and SP
runs from 0.201 V (ss_cold_lowrc) to 0.315 V (ff_hot_lv_highrc). The tail
master's Vds is 0.4 to 7.1 mV above SP. The I/Q pair has no margins bench,
so its tails and pair are not in this record apart from what its conversion
and start-up benches show.

On earlier cells the tails used to be 22 units, because their master sat at
a Vds near 0.73 V while the tails sat at SP and SN, near 0.2 V. That made up
for channel-length modulation only while the tails stayed saturated, and at
three crossings they had under 50 mV of margin (before column: 36.7 mV at
ss_hot_lowrc, 47.3 mV at ff_hot_lv and 48.7 mV at ss_cold_lowrc), with tail
currents from 0.948 to 1.005 mA.

Now a device of one pair finger, gated from VBG, sits on the master and
holds its drain one pair Vgs below VBG, which is where the pair puts SP and
SN. The master sees the tails' Vds at every corner, so the tails are back to
20 units and follow the master even if they leave saturation. In the step
column the master's Vds was 4 to 17 mV above SP, the tail currents ran from
0.985 to 1.006 mA, and the tails kept 54.7 mV or more.

In the step column part of that margin came by accident. With the master at
a low Vds, VTAIL rose by 5 to 9 mV, and the IREF copy that feeds the VBG
replica, whose drain sits near 1 V, carried 10 percent more than IREF. SP
and SN rose by 23 to 26 mV with it. Since the merged column that copy is
cascoded as the master is, so the replica carries IREF, and the replica's
resistor is 6.2 kohm (from 5.2 kohm) to lift SP and SN on purpose. In the
merged column the tails kept 62.1 mV or more (ss_hot_lowrc) and the pair
102.6 mV or more (ss_hot_lowrc). The larger pair of the pair column needs
more Vgs, and its replicas in the bias follow it, which gives the margins
above.

Other figures
-------------

Every other figure holds its limit at every crossing for both products in
the drawn column. Where two limits stand, the first is upmix's row and the
second the pair's. The power rows hold at tt alone and the LO rows at tt
over the seeds, and the LO figure of the pair is its low mode's, whose row
allows -20 dBc.

=========================  ================================  ============================  ===========================
figure                     upmix                             upmix_iq                      limit
=========================  ================================  ============================  ===========================
S11, worse mode            -17.84 dB (ff_hot_lv_highrc)      -17.84 dB (ff_hot_lv_highrc)  at most -10 dB
flatness, high mode        0.57 dB (ff_hot_lv_highrc)        0.32 dB (ss_cold_hv)          at most 1 dB
flatness, low mode         0.58 dB (ff_hot_lv_highrc)        not printed                   no row
image rejection, 50 MHz    not run                           76.28 dB (ff_hot_lv)          at least 30 dB
image rejection, band      not run                           75.27 dB (ff_hot_lv)          at least 30 dB (row at tt)
start-up settling          797.5 ns (ss_cold_hv)             797.5 ns (ss_cold_hv)         at most 2000 ns
start-up current, lowest   3.82 mA (ss_cold_hv)              7.42 mA (ff_cold_highrc)      at least 3.3 and 6.7 mA
start-up current, highest  4.92 mA (ff_hot_lv)               9.57 mA (ff_hot_lv)           at most 5.0 and 10.1 mA
IF loop phase margin       124.4 degrees (ff_hot_lv_highrc)  not run                       at least 45 degrees
power                      7.98 mW (ff_hot_lv)               15.53 mW (ff_hot_lv)          at most 12 and 16 mW, at tt
LO at the output           0.11 mV (ff_cold_highrc)          -61.88 dBc (ff_hot_lv)        at most 13 mV and -20 dBc
=========================  ================================  ============================  ===========================

The S11 of each of the pair's IF ports is upmix's within 0.01 dB, because
each port sees its own IF amplifier. The head current of the constant-gm
reference grows as the poly resistance falls, so the supply current at the
operating point is highest at ff_hot_lv, 4.92 mA for upmix against the 5.0
mA bound of startup_current and 9.57 mA for the pair against the 10.1 mA of
iq_startup_current. Those rows hold at the locked corners. On earlier cells
the pair column's 40 seeds at ss_hot_lowrc reached 5.11 mA, above the 5.0 mA
bound (startup bench, doc/failures.rst, Dead operating point of the VBG
loop). The start-up benches were not run over seeds at the crossings on
today's cells. The loop bench's crossing frequency is that of the crossing
with the least margin, so from one corner to the next it moves between
crossings from a few MHz to about 1 GHz.

Figures
-------

The rows of a seed run have the corner CORNER.seeds and the figures
NAME.lowest, NAME.lowest_seed, NAME.highest and NAME.highest_seed, the
lowest and highest value over the seeds and the seed that gave each.

.. written by scripts/crossings.tcl

=============  ===========================  ====================  =======  =======  =======  =======  ========
bench          figure                       corner                before   step     merged   pair     drawn
=============  ===========================  ====================  =======  =======  =======  =======  ========
conversion     cg_high_db                   ss_cold_hv            18.526   18.998   16.933   17.686   17.618
conversion     cg_low_db                    ss_cold_hv            9.7091   9.6975   7.6977   8.4275   8.3391
conversion     step_db                      ss_cold_hv            8.8168   9.3009   9.235    9.2583   9.2791
conversion     idd_change_pct               ss_cold_hv            0.00813  0.00704  0.00586  0.00575  0.00581
conversion     power_mw                     ss_cold_hv            8.1623   8.5207   7.4821   7.5373   7.5713
flatness       cg_50_db                     ss_cold_hv            18.319   18.784   16.743   17.485   17.422
flatness       cg_70_db                     ss_cold_hv            18.171   18.636   16.592   17.317   17.253
flatness       cg_100_db                    ss_cold_hv            17.803   18.269   16.22    16.925   16.858
flatness       flatness_db                  ss_cold_hv            0.5156   0.5152   0.5231   0.5607   0.5634
s11            s11_high_db                  ss_cold_hv            -24.386  -21.745  -64.942  -45.516  -41.898
s11            s11_low_db                   ss_cold_hv            -24.388  -21.748  -65.161  -52.602  -45.13
startup        settle_ns                    ss_cold_hv            869.5    779.5    1025.1   742.5    797.5
startup        idd_ma                       ss_cold_hv            4.113    4.2949   3.7709   3.8041   3.8213
loop           dm_pm_deg                    ss_cold_hv            163.18   153.04   156.86   156.85   157.64
loop           dm_peak_db                   ss_cold_hv            10.599   10.944   9.619    9.619    9.677
loop           dm_crossing_mhz              ss_cold_hv            626.19   1030     7.154    7.172    7.485
loop           cm_pm_deg                    ss_cold_hv            136.8    138.78   129.98   129.98   130.4
loop           cm_peak_db                   ss_cold_hv            7.435    7.763    6.323    6.324    6.382
loop           cm_crossing_mhz              ss_cold_hv            3.181    3.422    2.526    2.527    2.557
loop           pm_deg                       ss_cold_hv            136.8    138.78   129.98   129.98   130.4
margins        m1_margin_mv                 ss_cold_hv            318.9    292.49   277.48   249.37   249.37
margins        m2_margin_mv                 ss_cold_hv            318.9    292.49   277.48   249.37   249.37
margins        m3_margin_mv                 ss_cold_hv            146.26   168.45   183.11   203.59   203.59
margins        m4_margin_mv                 ss_cold_hv            146.26   168.45   183.11   203.59   203.59
margins        m5_margin_mv                 ss_cold_hv            1264     1264     1264     1264.1   1264.1
margins        m6_margin_mv                 ss_cold_hv            1264     1264     1264     1264.1   1264.1
margins        m7_margin_mv                 ss_cold_hv            1264     1264     1264     1264.1   1264.1
margins        m8_margin_mv                 ss_cold_hv            1264     1264     1264     1264.1   1264.1
margins        m3_id_ma                     ss_cold_hv            1.0048   1.0059   1.006    1.0068   1.0068
margins        m4_id_ma                     ss_cold_hv            1.0048   1.0059   1.006    1.0068   1.0068
margins        sp_v                         ss_cold_hv            0.23984  0.2653   0.2798   0.30011  0.30011
margins        sn_v                         ss_cold_hv            0.23984  0.2653   0.2798   0.30011  0.30011
margins        vtail_v                      ss_cold_hv            0.78238  0.78807  0.78779  0.78746  0.78746
margins        master_vds_v                 ss_cold_hv            0.78184  0.26876  0.28337  0.30137  0.30137
conversion     cg_high_db                   ss_cold_lowrc         12.61    13.634   14.027   14.597   14.526
conversion     cg_low_db                    ss_cold_lowrc         5.7593   6.2003   6.644    7.2768   7.1807
conversion     step_db                      ss_cold_lowrc         6.8503   7.4341   7.3831   7.3199   7.3455
conversion     idd_change_pct               ss_cold_lowrc         0.00967  0.00663  0.00705  0.00561  0.00586
conversion     power_mw                     ss_cold_lowrc         6.0546   6.547    6.8496   6.909    6.9443
flatness       cg_50_db                     ss_cold_lowrc         12.493   13.523   13.915   14.482   14.415
flatness       cg_70_db                     ss_cold_lowrc         12.697   13.727   14.095   14.648   14.58
flatness       cg_100_db                    ss_cold_lowrc         12.884   13.913   14.244   14.776   14.707
flatness       flatness_db                  ss_cold_lowrc         0.3907   0.3896   0.3293   0.2936   0.2923
s11            s11_high_db                  ss_cold_lowrc         -28.521  -23.09   -21.061  -21.046  -20.723
s11            s11_low_db                   ss_cold_lowrc         -28.524  -23.092  -21.063  -21.052  -20.73
startup        settle_ns                    ss_cold_lowrc         781.5    651.5    840.73   646.5    727.5
startup        idd_ma                       ss_cold_lowrc         3.713    4.0213   4.2096   4.2581   4.2801
loop           dm_pm_deg                    ss_cold_lowrc         169      158.14   150.77   151.77   151.37
loop           dm_peak_db                   ss_cold_lowrc         10.235   10.761   11.058   11.058   11.11
loop           dm_crossing_mhz              ss_cold_lowrc         16.241   924.75   1223.1   895.51   761.31
loop           cm_pm_deg                    ss_cold_lowrc         133.47   136.35   139.99   139.99   140.61
loop           cm_peak_db                   ss_cold_lowrc         6.9      7.457    7.908    7.909    7.97
loop           cm_crossing_mhz              ss_cold_lowrc         2.822    3.152    3.583    3.584    3.65
loop           pm_deg                       ss_cold_lowrc         133.47   136.35   139.99   139.99   140.61
margins        m1_margin_mv                 ss_cold_lowrc         163.07   134.17   124.58   92.012   92.012
margins        m2_margin_mv                 ss_cold_lowrc         163.07   134.17   124.58   92.012   92.012
margins        m3_margin_mv                 ss_cold_lowrc         48.669   67.564   76.829   103.75   103.75
margins        m4_margin_mv                 ss_cold_lowrc         48.669   67.564   76.829   103.75   103.75
margins        m5_margin_mv                 ss_cold_lowrc         1156.1   1157.2   1157.3   1157.4   1157.4
margins        m6_margin_mv                 ss_cold_lowrc         1156.1   1157.2   1157.3   1157.4   1157.4
margins        m7_margin_mv                 ss_cold_lowrc         1156.1   1157.2   1157.3   1157.4   1157.4
margins        m8_margin_mv                 ss_cold_lowrc         1156.1   1157.2   1157.3   1157.4   1157.4
margins        m3_id_ma                     ss_cold_lowrc         0.94828  0.99485  0.99599  1.0034   1.0034
margins        m4_id_ma                     ss_cold_lowrc         0.94828  0.99485  0.99599  1.0034   1.0034
margins        sp_v                         ss_cold_lowrc         0.14216  0.1657   0.17477  0.2014   0.2014
margins        sn_v                         ss_cold_lowrc         0.14216  0.1657   0.17477  0.2014   0.2014
margins        vtail_v                      ss_cold_lowrc         0.78238  0.79048  0.79011  0.78957  0.78957
margins        master_vds_v                 ss_cold_lowrc         0.78184  0.18293  0.19238  0.2085   0.2085
conversion     cg_high_db                   ss_hot_lowrc          10.147   10.935   12.054   12.326   12.257
conversion     cg_low_db                    ss_hot_lowrc          3.9188   4.2043   5.3773   5.8516   5.7603
conversion     step_db                      ss_hot_lowrc          6.2284   6.7308   6.677    6.4746   6.4967
conversion     idd_change_pct               ss_hot_lowrc          0.0063   0.00502  0.00503  0.00497  0.005
conversion     power_mw                     ss_hot_lowrc          6.6328   7.053    7.8594   7.9      7.9508
flatness       cg_50_db                     ss_hot_lowrc          10.074   10.863   11.98    12.254   12.186
flatness       cg_70_db                     ss_hot_lowrc          10.285   11.074   12.166   12.426   12.357
flatness       cg_100_db                    ss_hot_lowrc          10.476   11.264   12.318   12.557   12.488
flatness       flatness_db                  ss_hot_lowrc          0.4019   0.4012   0.3377   0.3036   0.302
s11            s11_high_db                  ss_hot_lowrc          -26.134  -32.991  -32.573  -32.526  -31.295
s11            s11_low_db                   ss_hot_lowrc          -26.13   -32.965  -32.572  -32.549  -31.319
startup        settle_ns                    ss_hot_lowrc          619.5    499.5    615.5    565.5    643.5
startup        idd_ma                       ss_hot_lowrc          4.072    4.3353   4.8342   4.8691   4.9005
loop           dm_pm_deg                    ss_hot_lowrc          146.61   150.98   160.91   160.93   161.88
loop           dm_peak_db                   ss_hot_lowrc          8.669    9.108    9.84     9.84     9.896
loop           dm_crossing_mhz              ss_hot_lowrc          4.552    5.433    8.818    8.857    9.416
loop           cm_pm_deg                    ss_hot_lowrc          126.54   127.9    133.33   133.33   133.8
loop           cm_peak_db                   ss_hot_lowrc          5.54     5.956    6.916    6.916    6.974
loop           cm_crossing_mhz              ss_hot_lowrc          2.192    2.337    2.841    2.842    2.879
loop           pm_deg                       ss_hot_lowrc          126.54   127.9    133.33   133.33   133.8
margins        m1_margin_mv                 ss_hot_lowrc          138.51   110.27   102.57   65.953   65.953
margins        m2_margin_mv                 ss_hot_lowrc          138.51   110.27   102.57   65.953   65.953
margins        m3_margin_mv                 ss_hot_lowrc          36.728   54.653   62.096   83.23    83.23
margins        m4_margin_mv                 ss_hot_lowrc          36.728   54.653   62.096   83.23    83.23
margins        m5_margin_mv                 ss_hot_lowrc          1070.5   1071.2   1071.2   1071.4   1071.4
margins        m6_margin_mv                 ss_hot_lowrc          1070.5   1071.2   1071.2   1071.4   1071.4
margins        m7_margin_mv                 ss_hot_lowrc          1070.5   1071.2   1071.2   1071.4   1071.4
margins        m8_margin_mv                 ss_hot_lowrc          1070.5   1071.2   1071.2   1071.4   1071.4
margins        m3_id_ma                     ss_hot_lowrc          0.97121  0.99678  0.9974   1.0017   1.0017
margins        m4_id_ma                     ss_hot_lowrc          0.97121  0.99678  0.9974   1.0017   1.0017
margins        sp_v                         ss_hot_lowrc          0.17867  0.2025   0.2097   0.23041  0.23041
margins        sn_v                         ss_hot_lowrc          0.17867  0.2025   0.2097   0.23041  0.23041
margins        vtail_v                      ss_hot_lowrc          0.72884  0.73767  0.73729  0.73663  0.73663
margins        master_vds_v                 ss_hot_lowrc          0.7283   0.21493  0.22245  0.23741  0.23741
conversion     cg_high_db                   ff_hot_lv             9.8234   10.581   11.696   11.744   11.706
conversion     cg_low_db                    ff_hot_lv             3.3965   3.5868   4.6625   4.9357   4.8742
conversion     step_db                      ff_hot_lv             6.4269   6.9946   7.0338   6.8081   6.832
conversion     idd_change_pct               ff_hot_lv             0.005    0.00417  0.00415  0.00416  0.00426
conversion     power_mw                     ff_hot_lv             6.8056   7.2155   8.0577   8.016    7.9826
flatness       cg_50_db                     ff_hot_lv             9.7436   10.502   11.614   11.666   11.628
flatness       cg_70_db                     ff_hot_lv             9.97     10.728   11.814   11.852   11.814
flatness       cg_100_db                    ff_hot_lv             10.189   10.947   11.993   12.008   11.97
flatness       flatness_db                  ff_hot_lv             0.4456   0.4449   0.3793   0.3424   0.3415
s11            s11_high_db                  ff_hot_lv             -23.556  -27.55   -45.321  -48.828  -44.366
s11            s11_low_db                   ff_hot_lv             -23.552  -27.539  -44.709  -47.389  -44.234
startup        settle_ns                    ff_hot_lv             525.5    426.5    542.5    495.5    569.5
startup        idd_ma                       ff_hot_lv             4.1783   4.4353   4.9566   4.9427   4.9221
loop           dm_pm_deg                    ff_hot_lv             141.55   144.5    149.84   149.85   149.44
loop           dm_peak_db                   ff_hot_lv             7.752    8.145    8.747    8.747    8.708
loop           dm_crossing_mhz              ff_hot_lv             3.568    3.996    4.954    4.96     4.882
loop           cm_pm_deg                    ff_hot_lv             128.12   129.47   134      134      133.84
loop           cm_peak_db                   ff_hot_lv             5.673    6.062    6.877    6.877    6.835
loop           cm_crossing_mhz              ff_hot_lv             2.25     2.394    2.834    2.834    2.811
loop           pm_deg                       ff_hot_lv             128.12   129.47   134      134      133.84
margins        m1_margin_mv                 ff_hot_lv             213.13   185.61   177.81   130.33   130.33
margins        m2_margin_mv                 ff_hot_lv             213.13   185.61   177.81   130.33   130.33
margins        m3_margin_mv                 ff_hot_lv             47.313   65.859   73.463   99.628   99.628
margins        m4_margin_mv                 ff_hot_lv             47.313   65.859   73.463   99.628   99.628
margins        m5_margin_mv                 ff_hot_lv             1011.7   1012.4   1012.5   1012.7   1012.7
margins        m6_margin_mv                 ff_hot_lv             1011.7   1012.4   1012.5   1012.7   1012.7
margins        m7_margin_mv                 ff_hot_lv             1011.7   1012.4   1012.5   1012.7   1012.7
margins        m8_margin_mv                 ff_hot_lv             1011.7   1012.4   1012.5   1012.7   1012.7
margins        m3_id_ma                     ff_hot_lv             0.96466  0.98538  0.98602  0.99218  0.99218
margins        m4_id_ma                     ff_hot_lv             0.96466  0.98538  0.98602  0.99218  0.99218
margins        sp_v                         ff_hot_lv             0.18537  0.20942  0.21681  0.24261  0.24261
margins        sn_v                         ff_hot_lv             0.18537  0.20942  0.21681  0.24261  0.24261
margins        vtail_v                      ff_hot_lv             0.6932   0.70154  0.7012   0.70059  0.70059
margins        master_vds_v                 ff_hot_lv             0.69266  0.22447  0.23202  0.24729  0.24729
conversion     cg_high_db                   ff_hot_lv_highrc      14.216   14.562   13.376   13.565   13.52
conversion     cg_low_db                    ff_hot_lv_highrc      6.247    6.0826   4.8689   5.2834   5.2221
conversion     step_db                      ff_hot_lv_highrc      7.9693   8.4795   8.5065   8.2812   8.2979
conversion     idd_change_pct               ff_hot_lv_highrc      0.00611  0.00519  0.00354  0.00474  0.00476
conversion     power_mw                     ff_hot_lv_highrc      6.8899   7.1128   6.6902   6.6492   6.6275
flatness       cg_50_db                     ff_hot_lv_highrc      14.09    14.431   13.258   13.453   13.408
flatness       cg_70_db                     ff_hot_lv_highrc      13.943   14.284   13.108   13.284   13.239
flatness       cg_100_db                    ff_hot_lv_highrc      13.571   13.912   12.733   12.883   12.836
flatness       flatness_db                  ff_hot_lv_highrc      0.5195   0.5189   0.5256   0.5694   0.5722
s11            s11_high_db                  ff_hot_lv_highrc      -20.187  -21.893  -18.037  -18.029  -17.842
s11            s11_low_db                   ff_hot_lv_highrc      -20.186  -21.891  -18.037  -18.037  -17.854
startup        settle_ns                    ff_hot_lv_highrc      758.5    686.5    827.5    593.5    687.5
startup        idd_ma                       ff_hot_lv_highrc      4.2386   4.3779   4.1179   4.0995   4.086
loop           dm_pm_deg                    ff_hot_lv_highrc      138.23   140.07   135.56   135.56   135.3
loop           dm_peak_db                   ff_hot_lv_highrc      7.256    7.54     6.805    6.806    6.764
loop           dm_crossing_mhz              ff_hot_lv_highrc      3.147    3.373    2.844    2.845    2.82
loop           cm_pm_deg                    ff_hot_lv_highrc      127.11   128.07   124.5    124.5    124.39
loop           cm_peak_db                   ff_hot_lv_highrc      5.435    5.7      4.892    4.893    4.849
loop           cm_crossing_mhz              ff_hot_lv_highrc      2.163    2.256    1.979    1.979    1.966
loop           pm_deg                       ff_hot_lv_highrc      127.11   128.07   124.5    124.5    124.39
margins        m1_margin_mv                 ff_hot_lv_highrc      148.53   124.83   104.67   54.53    54.53
margins        m2_margin_mv                 ff_hot_lv_highrc      148.53   124.83   104.67   54.53    54.53
margins        m3_margin_mv                 ff_hot_lv_highrc      105.24   124.83   144.22   173.74   173.74
margins        m4_margin_mv                 ff_hot_lv_highrc      105.24   124.83   144.22   173.74   173.74
margins        m5_margin_mv                 ff_hot_lv_highrc      1012.9   1012.5   1012.5   1012.7   1012.7
margins        m6_margin_mv                 ff_hot_lv_highrc      1012.9   1012.5   1012.5   1012.7   1012.7
margins        m7_margin_mv                 ff_hot_lv_highrc      1012.9   1012.5   1012.5   1012.7   1012.7
margins        m8_margin_mv                 ff_hot_lv_highrc      1012.9   1012.5   1012.5   1012.7   1012.7
margins        m3_id_ma                     ff_hot_lv_highrc      0.99885  0.98851  0.98898  0.99235  0.99235
margins        m4_id_ma                     ff_hot_lv_highrc      0.99885  0.98851  0.98898  0.99235  0.99235
margins        sp_v                         ff_hot_lv_highrc      0.24337  0.26708  0.28616  0.31541  0.31541
margins        sn_v                         ff_hot_lv_highrc      0.24337  0.26708  0.28616  0.31541  0.31541
margins        vtail_v                      ff_hot_lv_highrc      0.6932   0.69943  0.69891  0.69845  0.69845
margins        master_vds_v                 ff_hot_lv_highrc      0.69266  0.28339  0.30299  0.32225  0.32225
conversion     cg_high_db                   ff_cold_highrc        18.549   18.953   16.988   17.492   17.454
conversion     cg_low_db                    ff_cold_highrc        9.6418   9.487    7.5068   8.011    7.9512
conversion     step_db                      ff_cold_highrc        8.9068   9.4663   9.4816   9.4813   9.5027
conversion     idd_change_pct               ff_cold_highrc        0.00737  0.00665  0.00537  0.00661  0.00661
conversion     power_mw                     ff_cold_highrc        8.3499   8.7159   7.6682   7.594    7.5715
flatness       cg_50_db                     ff_cold_highrc        18.341   18.738   16.808   17.289   17.251
flatness       cg_70_db                     ff_cold_highrc        18.213   18.611   16.676   17.138   17.099
flatness       cg_100_db                    ff_cold_highrc        17.873   18.271   16.332   16.766   16.727
flatness       flatness_db                  ff_cold_highrc        0.4677   0.4669   0.4755   0.5231   0.5248
s11            s11_high_db                  ff_cold_highrc        -26.191  -23.329  -37.412  -37.181  -35.484
s11            s11_low_db                   ff_cold_highrc        -26.192  -23.331  -37.349  -37.455  -35.872
startup        settle_ns                    ff_cold_highrc        776.5    701.5    905.7    642.5    704.5
startup        idd_ma                       ff_cold_highrc        4.206    4.3918   3.8629   3.8327   3.8214
loop           dm_pm_deg                    ff_cold_highrc        165.95   173.46   151.09   151.08   150.63
loop           dm_peak_db                   ff_cold_highrc        10.017   10.314   9.036    9.037    8.998
loop           dm_crossing_mhz              ff_cold_highrc        12.166   219.64   5.373    5.38     5.286
loop           cm_pm_deg                    ff_cold_highrc        137.9    139.65   130.87   130.87   130.76
loop           cm_peak_db                   ff_cold_highrc        7.441    7.73     6.293    6.294    6.254
loop           cm_crossing_mhz              ff_cold_highrc        3.213    3.429    2.524    2.524    2.507
loop           pm_deg                       ff_cold_highrc        137.9    139.65   130.87   130.87   130.76
margins        m1_margin_mv                 ff_cold_highrc        399.76   373.46   359.74   323.18   323.18
margins        m2_margin_mv                 ff_cold_highrc        399.76   373.46   359.74   323.18   323.18
margins        m3_margin_mv                 ff_cold_highrc        162.17   184.55   197.97   219.02   219.02
margins        m4_margin_mv                 ff_cold_highrc        162.17   184.55   197.97   219.02   219.02
margins        m5_margin_mv                 ff_cold_highrc        1190.7   1190.7   1190.7   1190.7   1190.7
margins        m6_margin_mv                 ff_cold_highrc        1190.7   1190.7   1190.7   1190.7   1190.7
margins        m7_margin_mv                 ff_cold_highrc        1190.7   1190.7   1190.7   1190.7   1190.7
margins        m8_margin_mv                 ff_cold_highrc        1190.7   1190.7   1190.7   1190.7   1190.7
margins        m3_id_ma                     ff_cold_highrc        0.99095  0.99126  0.99133  0.9924   0.9924
margins        m4_id_ma                     ff_cold_highrc        0.99095  0.99126  0.99133  0.9924   0.9924
margins        sp_v                         ff_cold_highrc        0.25265  0.27813  0.29141  0.31232  0.31232
margins        sn_v                         ff_cold_highrc        0.25265  0.27813  0.29141  0.31232  0.31232
margins        vtail_v                      ff_cold_highrc        0.74741  0.7529   0.75265  0.75234  0.75234
margins        master_vds_v                 ff_cold_highrc        0.74687  0.2822   0.29548  0.31274  0.31274
conversion     lo_high_mv                   ss_cold_hv            absent   absent   absent   0.0986   0.1057
conversion     lo_low_mv                    ss_cold_hv            absent   absent   absent   0.0642   0.0691
flatness       cg_low_50_db                 ss_cold_hv            absent   absent   absent   8.3759   8.2886
flatness       cg_low_70_db                 ss_cold_hv            absent   absent   absent   8.2047   8.1169
flatness       cg_low_100_db                ss_cold_hv            absent   absent   absent   7.8108   7.7216
flatness       flatness_low_db              ss_cold_hv            absent   absent   absent   0.5651   0.567
conversion     lo_high_mv                   ss_cold_lowrc         absent   absent   absent   0.0781   0.0824
conversion     lo_low_mv                    ss_cold_lowrc         absent   absent   absent   0.0633   0.0653
flatness       cg_low_50_db                 ss_cold_lowrc         absent   absent   absent   7.2384   7.1434
flatness       cg_low_70_db                 ss_cold_lowrc         absent   absent   absent   7.4036   7.3081
flatness       cg_low_100_db                ss_cold_lowrc         absent   absent   absent   7.5346   7.438
flatness       flatness_low_db              ss_cold_lowrc         absent   absent   absent   0.2962   0.2947
conversion     lo_high_mv                   ss_hot_lowrc          absent   absent   absent   0.0697   0.0721
conversion     lo_low_mv                    ss_hot_lowrc          absent   absent   absent   0.0575   0.059
flatness       cg_low_50_db                 ss_hot_lowrc          absent   absent   absent   5.8266   5.736
flatness       cg_low_70_db                 ss_hot_lowrc          absent   absent   absent   5.9982   5.907
flatness       cg_low_100_db                ss_hot_lowrc          absent   absent   absent   6.1323   6.04
flatness       flatness_low_db              ss_hot_lowrc          absent   absent   absent   0.3057   0.304
conversion     lo_high_mv                   ff_hot_lv             absent   absent   absent   0.0753   0.0789
conversion     lo_low_mv                    ff_hot_lv             absent   absent   absent   0.061    0.0629
flatness       cg_low_50_db                 ff_hot_lv             absent   absent   absent   4.9055   4.8439
flatness       cg_low_70_db                 ff_hot_lv             absent   absent   absent   5.0909   5.0291
flatness       cg_low_100_db                ff_hot_lv             absent   absent   absent   5.2498   5.1872
flatness       flatness_low_db              ff_hot_lv             absent   absent   absent   0.3442   0.3433
conversion     lo_high_mv                   ff_hot_lv_highrc      absent   absent   absent   0.0931   0.0931
conversion     lo_low_mv                    ff_hot_lv_highrc      absent   absent   absent   0.0636   0.0671
flatness       cg_low_50_db                 ff_hot_lv_highrc      absent   absent   absent   5.2411   5.1797
flatness       cg_low_70_db                 ff_hot_lv_highrc      absent   absent   absent   5.0677   5.0059
flatness       cg_low_100_db                ff_hot_lv_highrc      absent   absent   absent   4.6633   4.6
flatness       flatness_low_db              ff_hot_lv_highrc      absent   absent   absent   0.5778   0.5796
conversion     lo_high_mv                   ff_cold_highrc        absent   absent   absent   0.1023   0.1099
conversion     lo_low_mv                    ff_cold_highrc        absent   absent   absent   0.0667   0.0722
flatness       cg_low_50_db                 ff_cold_highrc        absent   absent   absent   7.9615   7.9018
flatness       cg_low_70_db                 ff_cold_highrc        absent   absent   absent   7.8055   7.7457
flatness       cg_low_100_db                ff_cold_highrc        absent   absent   absent   7.4296   7.3689
flatness       flatness_low_db              ff_cold_highrc        absent   absent   absent   0.5319   0.5329
s11            s11_db                       ss_cold_hv            absent   absent   absent   absent   -41.898
s11            s11_db                       ss_cold_lowrc         absent   absent   absent   absent   -20.723
s11            s11_db                       ss_hot_lowrc          absent   absent   absent   absent   -31.295
s11            s11_db                       ff_hot_lv             absent   absent   absent   absent   -44.234
s11            s11_db                       ff_hot_lv_highrc      absent   absent   absent   absent   -17.842
s11            s11_db                       ff_cold_highrc        absent   absent   absent   absent   -35.484
iq_conversion  ssb_high_db                  ss_cold_hv            absent   absent   absent   absent   23.145
iq_conversion  ssb_low_db                   ss_cold_hv            absent   absent   absent   absent   13.895
iq_conversion  step_db                      ss_cold_hv            absent   absent   absent   absent   9.2501
iq_conversion  image_high_db                ss_cold_hv            absent   absent   absent   absent   -58.399
iq_conversion  image_low_db                 ss_cold_hv            absent   absent   absent   absent   -67.473
iq_conversion  irr_high_db                  ss_cold_hv            absent   absent   absent   absent   81.544
iq_conversion  irr_low_db                   ss_cold_hv            absent   absent   absent   absent   81.368
iq_conversion  irr_db                       ss_cold_hv            absent   absent   absent   absent   81.368
iq_conversion  idd_change_pct               ss_cold_hv            absent   absent   absent   absent   0.0085
iq_conversion  power_mw                     ss_cold_hv            absent   absent   absent   absent   14.702
iq_conversion  lo_high_mv                   ss_cold_hv            absent   absent   absent   absent   0.1483
iq_conversion  lo_low_mv                    ss_cold_hv            absent   absent   absent   absent   0.1391
iq_conversion  lo_high_dbc                  ss_cold_hv            absent   absent   absent   absent   -72.702
iq_conversion  lo_low_dbc                   ss_cold_hv            absent   absent   absent   absent   -64.008
iq_flatness    ssb_50_db                    ss_cold_hv            absent   absent   absent   absent   22.951
iq_flatness    irr_50_db                    ss_cold_hv            absent   absent   absent   absent   82.257
iq_flatness    ssb_70_db                    ss_cold_hv            absent   absent   absent   absent   22.881
iq_flatness    irr_70_db                    ss_cold_hv            absent   absent   absent   absent   80.755
iq_flatness    ssb_100_db                   ss_cold_hv            absent   absent   absent   absent   22.632
iq_flatness    irr_100_db                   ss_cold_hv            absent   absent   absent   absent   78.62
iq_flatness    flatness_db                  ss_cold_hv            absent   absent   absent   absent   0.319
iq_flatness    irr_db                       ss_cold_hv            absent   absent   absent   absent   78.62
iq_s11         s11_i_high_db                ss_cold_hv            absent   absent   absent   absent   -41.898
iq_s11         s11_i_low_db                 ss_cold_hv            absent   absent   absent   absent   -45.133
iq_s11         s11_q_high_db                ss_cold_hv            absent   absent   absent   absent   -41.898
iq_s11         s11_q_low_db                 ss_cold_hv            absent   absent   absent   absent   -45.133
iq_s11         s11_i_db                     ss_cold_hv            absent   absent   absent   absent   -41.898
iq_s11         s11_q_db                     ss_cold_hv            absent   absent   absent   absent   -41.898
iq_startup     settle_ns                    ss_cold_hv            absent   absent   absent   absent   797.5
iq_startup     idd_ma                       ss_cold_hv            absent   absent   absent   absent   7.4201
iq_conversion  ssb_high_db                  ss_cold_lowrc         absent   absent   absent   absent   20.131
iq_conversion  ssb_low_db                   ss_cold_lowrc         absent   absent   absent   absent   12.807
iq_conversion  step_db                      ss_cold_lowrc         absent   absent   absent   absent   7.3233
iq_conversion  image_high_db                ss_cold_lowrc         absent   absent   absent   absent   -60.645
iq_conversion  image_low_db                 ss_cold_lowrc         absent   absent   absent   absent   -67.513
iq_conversion  irr_high_db                  ss_cold_lowrc         absent   absent   absent   absent   80.775
iq_conversion  irr_low_db                   ss_cold_lowrc         absent   absent   absent   absent   80.32
iq_conversion  irr_db                       ss_cold_lowrc         absent   absent   absent   absent   80.32
iq_conversion  idd_change_pct               ss_cold_lowrc         absent   absent   absent   absent   0.0085
iq_conversion  power_mw                     ss_cold_lowrc         absent   absent   absent   absent   13.499
iq_conversion  lo_high_mv                   ss_cold_lowrc         absent   absent   absent   absent   0.1252
iq_conversion  lo_low_mv                    ss_cold_lowrc         absent   absent   absent   absent   0.1386
iq_conversion  lo_high_dbc                  ss_cold_lowrc         absent   absent   absent   absent   -70.349
iq_conversion  lo_low_dbc                   ss_cold_lowrc         absent   absent   absent   absent   -62.144
iq_flatness    ssb_50_db                    ss_cold_lowrc         absent   absent   absent   absent   20.019
iq_flatness    irr_50_db                    ss_cold_lowrc         absent   absent   absent   absent   81.324
iq_flatness    ssb_70_db                    ss_cold_lowrc         absent   absent   absent   absent   20.145
iq_flatness    irr_70_db                    ss_cold_lowrc         absent   absent   absent   absent   80.822
iq_flatness    ssb_100_db                   ss_cold_lowrc         absent   absent   absent   absent   20.215
iq_flatness    irr_100_db                   ss_cold_lowrc         absent   absent   absent   absent   78.923
iq_flatness    flatness_db                  ss_cold_lowrc         absent   absent   absent   absent   0.1956
iq_flatness    irr_db                       ss_cold_lowrc         absent   absent   absent   absent   78.923
iq_s11         s11_i_high_db                ss_cold_lowrc         absent   absent   absent   absent   -20.724
iq_s11         s11_i_low_db                 ss_cold_lowrc         absent   absent   absent   absent   -20.73
iq_s11         s11_q_high_db                ss_cold_lowrc         absent   absent   absent   absent   -20.724
iq_s11         s11_q_low_db                 ss_cold_lowrc         absent   absent   absent   absent   -20.73
iq_s11         s11_i_db                     ss_cold_lowrc         absent   absent   absent   absent   -20.724
iq_s11         s11_q_db                     ss_cold_lowrc         absent   absent   absent   absent   -20.724
iq_startup     settle_ns                    ss_cold_lowrc         absent   absent   absent   absent   738.5
iq_startup     idd_ma                       ss_cold_lowrc         absent   absent   absent   absent   8.3199
iq_conversion  ssb_high_db                  ss_hot_lowrc          absent   absent   absent   absent   17.863
iq_conversion  ssb_low_db                   ss_hot_lowrc          absent   absent   absent   absent   11.377
iq_conversion  step_db                      ss_hot_lowrc          absent   absent   absent   absent   6.486
iq_conversion  image_high_db                ss_hot_lowrc          absent   absent   absent   absent   -58.564
iq_conversion  image_low_db                 ss_hot_lowrc          absent   absent   absent   absent   -70.458
iq_conversion  irr_high_db                  ss_hot_lowrc          absent   absent   absent   absent   76.427
iq_conversion  irr_low_db                   ss_hot_lowrc          absent   absent   absent   absent   81.835
iq_conversion  irr_db                       ss_hot_lowrc          absent   absent   absent   absent   76.427
iq_conversion  idd_change_pct               ss_hot_lowrc          absent   absent   absent   absent   0.0081
iq_conversion  power_mw                     ss_hot_lowrc          absent   absent   absent   absent   15.466
iq_conversion  lo_high_mv                   ss_hot_lowrc          absent   absent   absent   absent   0.1089
iq_conversion  lo_low_mv                    ss_hot_lowrc          absent   absent   absent   absent   0.1154
iq_conversion  lo_high_dbc                  ss_hot_lowrc          absent   absent   absent   absent   -69.891
iq_conversion  lo_low_dbc                   ss_hot_lowrc          absent   absent   absent   absent   -62.902
iq_flatness    ssb_50_db                    ss_hot_lowrc          absent   absent   absent   absent   17.79
iq_flatness    irr_50_db                    ss_hot_lowrc          absent   absent   absent   absent   76.867
iq_flatness    ssb_70_db                    ss_hot_lowrc          absent   absent   absent   absent   17.921
iq_flatness    irr_70_db                    ss_hot_lowrc          absent   absent   absent   absent   77.81
iq_flatness    ssb_100_db                   ss_hot_lowrc          absent   absent   absent   absent   17.989
iq_flatness    irr_100_db                   ss_hot_lowrc          absent   absent   absent   absent   75.478
iq_flatness    flatness_db                  ss_hot_lowrc          absent   absent   absent   absent   0.199
iq_flatness    irr_db                       ss_hot_lowrc          absent   absent   absent   absent   75.478
iq_s11         s11_i_high_db                ss_hot_lowrc          absent   absent   absent   absent   -31.297
iq_s11         s11_i_low_db                 ss_hot_lowrc          absent   absent   absent   absent   -31.32
iq_s11         s11_q_high_db                ss_hot_lowrc          absent   absent   absent   absent   -31.297
iq_s11         s11_q_low_db                 ss_hot_lowrc          absent   absent   absent   absent   -31.32
iq_s11         s11_i_db                     ss_hot_lowrc          absent   absent   absent   absent   -31.297
iq_s11         s11_q_db                     ss_hot_lowrc          absent   absent   absent   absent   -31.297
iq_startup     settle_ns                    ss_hot_lowrc          absent   absent   absent   absent   586.5
iq_startup     idd_ma                       ss_hot_lowrc          absent   absent   absent   absent   9.532
iq_conversion  ssb_high_db                  ff_hot_lv             absent   absent   absent   absent   17.194
iq_conversion  ssb_low_db                   ff_hot_lv             absent   absent   absent   absent   10.386
iq_conversion  step_db                      ff_hot_lv             absent   absent   absent   absent   6.8078
iq_conversion  image_high_db                ff_hot_lv             absent   absent   absent   absent   -59.087
iq_conversion  image_low_db                 ff_hot_lv             absent   absent   absent   absent   -71.145
iq_conversion  irr_high_db                  ff_hot_lv             absent   absent   absent   absent   76.282
iq_conversion  irr_low_db                   ff_hot_lv             absent   absent   absent   absent   81.531
iq_conversion  irr_db                       ff_hot_lv             absent   absent   absent   absent   76.282
iq_conversion  idd_change_pct               ff_hot_lv             absent   absent   absent   absent   0.007
iq_conversion  power_mw                     ff_hot_lv             absent   absent   absent   absent   15.526
iq_conversion  lo_high_mv                   ff_hot_lv             absent   absent   absent   absent   0.119
iq_conversion  lo_low_mv                    ff_hot_lv             absent   absent   absent   absent   0.1197
iq_conversion  lo_high_dbc                  ff_hot_lv             absent   absent   absent   absent   -68.74
iq_conversion  lo_low_dbc                   ff_hot_lv             absent   absent   absent   absent   -61.884
iq_flatness    ssb_50_db                    ff_hot_lv             absent   absent   absent   absent   17.116
iq_flatness    irr_50_db                    ff_hot_lv             absent   absent   absent   absent   76.675
iq_flatness    ssb_70_db                    ff_hot_lv             absent   absent   absent   absent   17.278
iq_flatness    irr_70_db                    ff_hot_lv             absent   absent   absent   absent   77.584
iq_flatness    ssb_100_db                   ff_hot_lv             absent   absent   absent   absent   17.402
iq_flatness    irr_100_db                   ff_hot_lv             absent   absent   absent   absent   75.271
iq_flatness    flatness_db                  ff_hot_lv             absent   absent   absent   absent   0.2862
iq_flatness    irr_db                       ff_hot_lv             absent   absent   absent   absent   75.271
iq_s11         s11_i_high_db                ff_hot_lv             absent   absent   absent   absent   -44.358
iq_s11         s11_i_low_db                 ff_hot_lv             absent   absent   absent   absent   -44.227
iq_s11         s11_q_high_db                ff_hot_lv             absent   absent   absent   absent   -44.358
iq_s11         s11_q_low_db                 ff_hot_lv             absent   absent   absent   absent   -44.227
iq_s11         s11_i_db                     ff_hot_lv             absent   absent   absent   absent   -44.227
iq_s11         s11_q_db                     ff_hot_lv             absent   absent   absent   absent   -44.227
iq_startup     settle_ns                    ff_hot_lv             absent   absent   absent   absent   509.5
iq_startup     idd_ma                       ff_hot_lv             absent   absent   absent   absent   9.5735
iq_conversion  ssb_high_db                  ff_hot_lv_highrc      absent   absent   absent   absent   18.918
iq_conversion  ssb_low_db                   ff_hot_lv_highrc      absent   absent   absent   absent   10.643
iq_conversion  step_db                      ff_hot_lv_highrc      absent   absent   absent   absent   8.2745
iq_conversion  image_high_db                ff_hot_lv_highrc      absent   absent   absent   absent   -57.851
iq_conversion  image_low_db                 ff_hot_lv_highrc      absent   absent   absent   absent   -71.934
iq_conversion  irr_high_db                  ff_hot_lv_highrc      absent   absent   absent   absent   76.768
iq_conversion  irr_low_db                   ff_hot_lv_highrc      absent   absent   absent   absent   82.577
iq_conversion  irr_db                       ff_hot_lv_highrc      absent   absent   absent   absent   76.768
iq_conversion  idd_change_pct               ff_hot_lv_highrc      absent   absent   absent   absent   0.0076
iq_conversion  power_mw                     ff_hot_lv_highrc      absent   absent   absent   absent   12.877
iq_conversion  lo_high_mv                   ff_hot_lv_highrc      absent   absent   absent   absent   0.1355
iq_conversion  lo_low_mv                    ff_hot_lv_highrc      absent   absent   absent   absent   0.1196
iq_conversion  lo_high_dbc                  ff_hot_lv_highrc      absent   absent   absent   absent   -70.331
iq_conversion  lo_low_dbc                   ff_hot_lv_highrc      absent   absent   absent   absent   -63.14
iq_flatness    ssb_50_db                    ff_hot_lv_highrc      absent   absent   absent   absent   18.806
iq_flatness    irr_50_db                    ff_hot_lv_highrc      absent   absent   absent   absent   77.636
iq_flatness    ssb_70_db                    ff_hot_lv_highrc      absent   absent   absent   absent   18.759
iq_flatness    irr_70_db                    ff_hot_lv_highrc      absent   absent   absent   absent   77.856
iq_flatness    ssb_100_db                   ff_hot_lv_highrc      absent   absent   absent   absent   18.536
iq_flatness    irr_100_db                   ff_hot_lv_highrc      absent   absent   absent   absent   75.447
iq_flatness    flatness_db                  ff_hot_lv_highrc      absent   absent   absent   absent   0.2702
iq_flatness    irr_db                       ff_hot_lv_highrc      absent   absent   absent   absent   75.447
iq_s11         s11_i_high_db                ff_hot_lv_highrc      absent   absent   absent   absent   -17.842
iq_s11         s11_i_low_db                 ff_hot_lv_highrc      absent   absent   absent   absent   -17.854
iq_s11         s11_q_high_db                ff_hot_lv_highrc      absent   absent   absent   absent   -17.842
iq_s11         s11_q_low_db                 ff_hot_lv_highrc      absent   absent   absent   absent   -17.854
iq_s11         s11_i_db                     ff_hot_lv_highrc      absent   absent   absent   absent   -17.842
iq_s11         s11_q_db                     ff_hot_lv_highrc      absent   absent   absent   absent   -17.842
iq_startup     settle_ns                    ff_hot_lv_highrc      absent   absent   absent   absent   698.5
iq_startup     idd_ma                       ff_hot_lv_highrc      absent   absent   absent   absent   7.9389
iq_conversion  ssb_high_db                  ff_cold_highrc        absent   absent   absent   absent   22.884
iq_conversion  ssb_low_db                   ff_cold_highrc        absent   absent   absent   absent   13.436
iq_conversion  step_db                      ff_cold_highrc        absent   absent   absent   absent   9.4479
iq_conversion  image_high_db                ff_cold_highrc        absent   absent   absent   absent   -60.13
iq_conversion  image_low_db                 ff_cold_highrc        absent   absent   absent   absent   -67.984
iq_conversion  irr_high_db                  ff_cold_highrc        absent   absent   absent   absent   83.014
iq_conversion  irr_low_db                   ff_cold_highrc        absent   absent   absent   absent   81.42
iq_conversion  irr_db                       ff_cold_highrc        absent   absent   absent   absent   81.42
iq_conversion  idd_change_pct               ff_cold_highrc        absent   absent   absent   absent   0.0091
iq_conversion  power_mw                     ff_cold_highrc        absent   absent   absent   absent   14.698
iq_conversion  lo_high_mv                   ff_cold_highrc        absent   absent   absent   absent   0.1607
iq_conversion  lo_low_mv                    ff_cold_highrc        absent   absent   absent   absent   0.1415
iq_conversion  lo_high_dbc                  ff_cold_highrc        absent   absent   absent   absent   -71.911
iq_conversion  lo_low_dbc                   ff_cold_highrc        absent   absent   absent   absent   -63.567
iq_flatness    ssb_50_db                    ff_cold_highrc        absent   absent   absent   absent   22.682
iq_flatness    irr_50_db                    ff_cold_highrc        absent   absent   absent   absent   83.272
iq_flatness    ssb_70_db                    ff_cold_highrc        absent   absent   absent   absent   22.654
iq_flatness    irr_70_db                    ff_cold_highrc        absent   absent   absent   absent   80.823
iq_flatness    ssb_100_db                   ff_cold_highrc        absent   absent   absent   absent   22.463
iq_flatness    irr_100_db                   ff_cold_highrc        absent   absent   absent   absent   79.76
iq_flatness    flatness_db                  ff_cold_highrc        absent   absent   absent   absent   0.2188
iq_flatness    irr_db                       ff_cold_highrc        absent   absent   absent   absent   79.76
iq_s11         s11_i_high_db                ff_cold_highrc        absent   absent   absent   absent   -35.481
iq_s11         s11_i_low_db                 ff_cold_highrc        absent   absent   absent   absent   -35.869
iq_s11         s11_q_high_db                ff_cold_highrc        absent   absent   absent   absent   -35.481
iq_s11         s11_q_low_db                 ff_cold_highrc        absent   absent   absent   absent   -35.869
iq_s11         s11_i_db                     ff_cold_highrc        absent   absent   absent   absent   -35.481
iq_s11         s11_q_db                     ff_cold_highrc        absent   absent   absent   absent   -35.481
iq_startup     settle_ns                    ff_cold_highrc        absent   absent   absent   absent   702.5
iq_startup     idd_ma                       ff_cold_highrc        absent   absent   absent   absent   7.418
conversion     cg_high_db.lowest            ss_hot_lowrc.seeds    absent   absent   absent   absent   11.4013
conversion     cg_high_db.lowest_seed       ss_hot_lowrc.seeds    absent   absent   absent   absent   2
conversion     cg_high_db.highest           ss_hot_lowrc.seeds    absent   absent   absent   absent   12.8164
conversion     cg_high_db.highest_seed      ss_hot_lowrc.seeds    absent   absent   absent   absent   3
conversion     cg_low_db.lowest             ss_hot_lowrc.seeds    absent   absent   absent   absent   4.9983
conversion     cg_low_db.lowest_seed        ss_hot_lowrc.seeds    absent   absent   absent   absent   2
conversion     cg_low_db.highest            ss_hot_lowrc.seeds    absent   absent   absent   absent   6.2859
conversion     cg_low_db.highest_seed       ss_hot_lowrc.seeds    absent   absent   absent   absent   3
conversion     step_db.lowest               ss_hot_lowrc.seeds    absent   absent   absent   absent   6.3986
conversion     step_db.lowest_seed          ss_hot_lowrc.seeds    absent   absent   absent   absent   8
conversion     step_db.highest              ss_hot_lowrc.seeds    absent   absent   absent   absent   6.5806
conversion     step_db.highest_seed         ss_hot_lowrc.seeds    absent   absent   absent   absent   5
conversion     idd_change_pct.lowest        ss_hot_lowrc.seeds    absent   absent   absent   absent   0.0041
conversion     idd_change_pct.lowest_seed   ss_hot_lowrc.seeds    absent   absent   absent   absent   9
conversion     idd_change_pct.highest       ss_hot_lowrc.seeds    absent   absent   absent   absent   0.00616
conversion     idd_change_pct.highest_seed  ss_hot_lowrc.seeds    absent   absent   absent   absent   10
conversion     power_mw.lowest              ss_hot_lowrc.seeds    absent   absent   absent   absent   7.4463
conversion     power_mw.lowest_seed         ss_hot_lowrc.seeds    absent   absent   absent   absent   2
conversion     power_mw.highest             ss_hot_lowrc.seeds    absent   absent   absent   absent   8.3317
conversion     power_mw.highest_seed        ss_hot_lowrc.seeds    absent   absent   absent   absent   3
conversion     lo_high_mv.lowest            ss_hot_lowrc.seeds    absent   absent   absent   absent   0.6326
conversion     lo_high_mv.lowest_seed       ss_hot_lowrc.seeds    absent   absent   absent   absent   5
conversion     lo_high_mv.highest           ss_hot_lowrc.seeds    absent   absent   absent   absent   9.6882
conversion     lo_high_mv.highest_seed      ss_hot_lowrc.seeds    absent   absent   absent   absent   4
conversion     lo_low_mv.lowest             ss_hot_lowrc.seeds    absent   absent   absent   absent   0.2354
conversion     lo_low_mv.lowest_seed        ss_hot_lowrc.seeds    absent   absent   absent   absent   5
conversion     lo_low_mv.highest            ss_hot_lowrc.seeds    absent   absent   absent   absent   5.8771
conversion     lo_low_mv.highest_seed       ss_hot_lowrc.seeds    absent   absent   absent   absent   4
conversion     cg_high_db.lowest            ff_cold_highrc.seeds  absent   absent   absent   absent   16.1962
conversion     cg_high_db.lowest_seed       ff_cold_highrc.seeds  absent   absent   absent   absent   2
conversion     cg_high_db.highest           ff_cold_highrc.seeds  absent   absent   absent   absent   18.1978
conversion     cg_high_db.highest_seed      ff_cold_highrc.seeds  absent   absent   absent   absent   3
conversion     cg_low_db.lowest             ff_cold_highrc.seeds  absent   absent   absent   absent   6.8187
conversion     cg_low_db.lowest_seed        ff_cold_highrc.seeds  absent   absent   absent   absent   2
conversion     cg_low_db.highest            ff_cold_highrc.seeds  absent   absent   absent   absent   8.6199
conversion     cg_low_db.highest_seed       ff_cold_highrc.seeds  absent   absent   absent   absent   3
conversion     step_db.lowest               ff_cold_highrc.seeds  absent   absent   absent   absent   9.3551
conversion     step_db.lowest_seed          ff_cold_highrc.seeds  absent   absent   absent   absent   8
conversion     step_db.highest              ff_cold_highrc.seeds  absent   absent   absent   absent   9.6522
conversion     step_db.highest_seed         ff_cold_highrc.seeds  absent   absent   absent   absent   5
conversion     idd_change_pct.lowest        ff_cold_highrc.seeds  absent   absent   absent   absent   0.00604
conversion     idd_change_pct.lowest_seed   ff_cold_highrc.seeds  absent   absent   absent   absent   9
conversion     idd_change_pct.highest       ff_cold_highrc.seeds  absent   absent   absent   absent   0.00735
conversion     idd_change_pct.highest_seed  ff_cold_highrc.seeds  absent   absent   absent   absent   10
conversion     power_mw.lowest              ff_cold_highrc.seeds  absent   absent   absent   absent   7.001
conversion     power_mw.lowest_seed         ff_cold_highrc.seeds  absent   absent   absent   absent   2
conversion     power_mw.highest             ff_cold_highrc.seeds  absent   absent   absent   absent   7.9991
conversion     power_mw.highest_seed        ff_cold_highrc.seeds  absent   absent   absent   absent   3
conversion     lo_high_mv.lowest            ff_cold_highrc.seeds  absent   absent   absent   absent   1.1452
conversion     lo_high_mv.lowest_seed       ff_cold_highrc.seeds  absent   absent   absent   absent   5
conversion     lo_high_mv.highest           ff_cold_highrc.seeds  absent   absent   absent   absent   16.2972
conversion     lo_high_mv.highest_seed      ff_cold_highrc.seeds  absent   absent   absent   absent   4
conversion     lo_low_mv.lowest             ff_cold_highrc.seeds  absent   absent   absent   absent   0.7276
conversion     lo_low_mv.lowest_seed        ff_cold_highrc.seeds  absent   absent   absent   absent   5
conversion     lo_low_mv.highest            ff_cold_highrc.seeds  absent   absent   absent   absent   8.2349
conversion     lo_low_mv.highest_seed       ff_cold_highrc.seeds  absent   absent   absent   absent   4
iq_conversion  ssb_high_db.lowest           ss_hot_lowrc.seeds    absent   absent   absent   absent   17.3963
iq_conversion  ssb_high_db.lowest_seed      ss_hot_lowrc.seeds    absent   absent   absent   absent   8
iq_conversion  ssb_high_db.highest          ss_hot_lowrc.seeds    absent   absent   absent   absent   18.4453
iq_conversion  ssb_high_db.highest_seed     ss_hot_lowrc.seeds    absent   absent   absent   absent   7
iq_conversion  ssb_low_db.lowest            ss_hot_lowrc.seeds    absent   absent   absent   absent   10.9473
iq_conversion  ssb_low_db.lowest_seed       ss_hot_lowrc.seeds    absent   absent   absent   absent   8
iq_conversion  ssb_low_db.highest           ss_hot_lowrc.seeds    absent   absent   absent   absent   11.8878
iq_conversion  ssb_low_db.highest_seed      ss_hot_lowrc.seeds    absent   absent   absent   absent   7
iq_conversion  step_db.lowest               ss_hot_lowrc.seeds    absent   absent   absent   absent   6.449
iq_conversion  step_db.lowest_seed          ss_hot_lowrc.seeds    absent   absent   absent   absent   8
iq_conversion  step_db.highest              ss_hot_lowrc.seeds    absent   absent   absent   absent   6.5574
iq_conversion  step_db.highest_seed         ss_hot_lowrc.seeds    absent   absent   absent   absent   7
iq_conversion  irr_high_db.lowest           ss_hot_lowrc.seeds    absent   absent   absent   absent   36.4749
iq_conversion  irr_high_db.lowest_seed      ss_hot_lowrc.seeds    absent   absent   absent   absent   4
iq_conversion  irr_high_db.highest          ss_hot_lowrc.seeds    absent   absent   absent   absent   53.6539
iq_conversion  irr_high_db.highest_seed     ss_hot_lowrc.seeds    absent   absent   absent   absent   5
iq_conversion  irr_low_db.lowest            ss_hot_lowrc.seeds    absent   absent   absent   absent   36.1886
iq_conversion  irr_low_db.lowest_seed       ss_hot_lowrc.seeds    absent   absent   absent   absent   6
iq_conversion  irr_low_db.highest           ss_hot_lowrc.seeds    absent   absent   absent   absent   48.9265
iq_conversion  irr_low_db.highest_seed      ss_hot_lowrc.seeds    absent   absent   absent   absent   7
iq_conversion  idd_change_pct.lowest        ss_hot_lowrc.seeds    absent   absent   absent   absent   0.0076
iq_conversion  idd_change_pct.lowest_seed   ss_hot_lowrc.seeds    absent   absent   absent   absent   5
iq_conversion  idd_change_pct.highest       ss_hot_lowrc.seeds    absent   absent   absent   absent   0.0108
iq_conversion  idd_change_pct.highest_seed  ss_hot_lowrc.seeds    absent   absent   absent   absent   3
iq_conversion  power_mw.lowest              ss_hot_lowrc.seeds    absent   absent   absent   absent   14.9439
iq_conversion  power_mw.lowest_seed         ss_hot_lowrc.seeds    absent   absent   absent   absent   8
iq_conversion  power_mw.highest             ss_hot_lowrc.seeds    absent   absent   absent   absent   16.1646
iq_conversion  power_mw.highest_seed        ss_hot_lowrc.seeds    absent   absent   absent   absent   7
iq_conversion  lo_high_dbc.lowest           ss_hot_lowrc.seeds    absent   absent   absent   absent   -45.1609
iq_conversion  lo_high_dbc.lowest_seed      ss_hot_lowrc.seeds    absent   absent   absent   absent   2
iq_conversion  lo_high_dbc.highest          ss_hot_lowrc.seeds    absent   absent   absent   absent   -28.7734
iq_conversion  lo_high_dbc.highest_seed     ss_hot_lowrc.seeds    absent   absent   absent   absent   8
iq_conversion  lo_low_dbc.lowest            ss_hot_lowrc.seeds    absent   absent   absent   absent   -56.7321
iq_conversion  lo_low_dbc.lowest_seed       ss_hot_lowrc.seeds    absent   absent   absent   absent   2
iq_conversion  lo_low_dbc.highest           ss_hot_lowrc.seeds    absent   absent   absent   absent   -28.3997
iq_conversion  lo_low_dbc.highest_seed      ss_hot_lowrc.seeds    absent   absent   absent   absent   8
iq_conversion  ssb_high_db.lowest           ff_cold_highrc.seeds  absent   absent   absent   absent   22.2645
iq_conversion  ssb_high_db.lowest_seed      ff_cold_highrc.seeds  absent   absent   absent   absent   8
iq_conversion  ssb_high_db.highest          ff_cold_highrc.seeds  absent   absent   absent   absent   23.658
iq_conversion  ssb_high_db.highest_seed     ff_cold_highrc.seeds  absent   absent   absent   absent   7
iq_conversion  ssb_low_db.lowest            ff_cold_highrc.seeds  absent   absent   absent   absent   12.8632
iq_conversion  ssb_low_db.lowest_seed       ff_cold_highrc.seeds  absent   absent   absent   absent   8
iq_conversion  ssb_low_db.highest           ff_cold_highrc.seeds  absent   absent   absent   absent   14.0552
iq_conversion  ssb_low_db.highest_seed      ff_cold_highrc.seeds  absent   absent   absent   absent   5
iq_conversion  step_db.lowest               ff_cold_highrc.seeds  absent   absent   absent   absent   9.4012
iq_conversion  step_db.lowest_seed          ff_cold_highrc.seeds  absent   absent   absent   absent   8
iq_conversion  step_db.highest              ff_cold_highrc.seeds  absent   absent   absent   absent   9.6104
iq_conversion  step_db.highest_seed         ff_cold_highrc.seeds  absent   absent   absent   absent   7
iq_conversion  irr_high_db.lowest           ff_cold_highrc.seeds  absent   absent   absent   absent   36.4364
iq_conversion  irr_high_db.lowest_seed      ff_cold_highrc.seeds  absent   absent   absent   absent   4
iq_conversion  irr_high_db.highest          ff_cold_highrc.seeds  absent   absent   absent   absent   56.6431
iq_conversion  irr_high_db.highest_seed     ff_cold_highrc.seeds  absent   absent   absent   absent   5
iq_conversion  irr_low_db.lowest            ff_cold_highrc.seeds  absent   absent   absent   absent   36.2697
iq_conversion  irr_low_db.lowest_seed       ff_cold_highrc.seeds  absent   absent   absent   absent   6
iq_conversion  irr_low_db.highest           ff_cold_highrc.seeds  absent   absent   absent   absent   49.5701
iq_conversion  irr_low_db.highest_seed      ff_cold_highrc.seeds  absent   absent   absent   absent   7
iq_conversion  idd_change_pct.lowest        ff_cold_highrc.seeds  absent   absent   absent   absent   0.0089
iq_conversion  idd_change_pct.lowest_seed   ff_cold_highrc.seeds  absent   absent   absent   absent   5
iq_conversion  idd_change_pct.highest       ff_cold_highrc.seeds  absent   absent   absent   absent   0.0104
iq_conversion  idd_change_pct.highest_seed  ff_cold_highrc.seeds  absent   absent   absent   absent   3
iq_conversion  power_mw.lowest              ff_cold_highrc.seeds  absent   absent   absent   absent   14.155
iq_conversion  power_mw.lowest_seed         ff_cold_highrc.seeds  absent   absent   absent   absent   8
iq_conversion  power_mw.highest             ff_cold_highrc.seeds  absent   absent   absent   absent   15.6147
iq_conversion  power_mw.highest_seed        ff_cold_highrc.seeds  absent   absent   absent   absent   7
iq_conversion  lo_high_dbc.lowest           ff_cold_highrc.seeds  absent   absent   absent   absent   -46.3992
iq_conversion  lo_high_dbc.lowest_seed      ff_cold_highrc.seeds  absent   absent   absent   absent   2
iq_conversion  lo_high_dbc.highest          ff_cold_highrc.seeds  absent   absent   absent   absent   -29.9859
iq_conversion  lo_high_dbc.highest_seed     ff_cold_highrc.seeds  absent   absent   absent   absent   8
iq_conversion  lo_low_dbc.lowest            ff_cold_highrc.seeds  absent   absent   absent   absent   -49.6073
iq_conversion  lo_low_dbc.lowest_seed       ff_cold_highrc.seeds  absent   absent   absent   absent   2
iq_conversion  lo_low_dbc.highest           ff_cold_highrc.seeds  absent   absent   absent   absent   -29.1494
iq_conversion  lo_low_dbc.highest_seed      ff_cold_highrc.seeds  absent   absent   absent   absent   8
=============  ===========================  ====================  =======  =======  =======  =======  ========

.. end of the written table
