upmix datasheet
===============

upmix is the transmit up-conversion mixer of a 2 GHz transceiver in SKY130 at
1.8 V. It mixes a 50 to 100 MHz differential IF with a 1900 MHz LO and
delivers 1950 to 2000 MHz to the PA driver. Two gain modes about 8 dB apart
are set by a switch across the source degeneration of a split-tail NMOS pair,
and the bias is the same in both modes.

Ports
-----

The ports are those of the top subcircuit upmix in spice/upmix.spice, in its
order.

==========  =========  ==========================================================
port        direction  signal
==========  =========  ==========================================================
IFP, IFN    in         IF, 50 to 100 MHz differential from a 100 ohm source
                       through off-chip DC blocks, self-biased near 0.7 V
LOP, LON    in         LO, 1900 MHz square wave, 0.8 V peak-to-peak per side
                       open circuit behind 50 ohm, 50 ps edges, AC coupled on
                       chip
MODE        in         gain mode, CMOS level, high selects high gain
IREF        in         reference current, 50 uA into the cell
RFP, RFN    out        RF, 1950 to 2000 MHz to the PA driver, tank nodes at VDD,
                       0.5 pF load per side
VDD         supply     1.62 to 1.98 V
VSS         supply     ground
==========  =========  ==========================================================

Gain modes
----------

=====  ======================  ===============================================
MODE   degeneration switch     gain
=====  ======================  ===============================================
high   on, shorts the 264 ohm  high gain
       degeneration resistor
low    off                     about 8 dB less than high mode
=====  ======================  ===============================================

The switch sees no DC voltage between its terminals, so the bias is the same
in both modes and the supply current changes by less than 0.01 percent at
every corner (row idd_change below).

Operating conditions
--------------------

The mixer works from 1.62 to 1.98 V and from -40 to 85 C. Every row is
signed off at the four corners below, except where a row names fewer. The
corners pair slow transistors with high resistors and capacitors and fast
transistors with low ones. The other combinations allowed by these ranges
are run outside sign-off and recorded in doc/crossings.rst.

=======  =======  ======  ======  =====================
corner   process  VDD     temp    resistors, capacitors
=======  =======  ======  ======  =====================
tt       tt       1.8 V   27 C    typical
ss_cold  ss       1.62 V  -40 C   high
ss_hot   ss       1.62 V  85 C    high
ff_cold  ff       1.98 V  -40 C   low
=======  =======  ======  ======  =====================

Performance
-----------

.. include:: datasheet_tables.rst

Curves
------

The curves come from the curves bench of bench/datasheet.toml, run by ``make
datasheet`` at tt and at ss_hot, which gave the lowest high-mode conversion
gain of the four corners in the CI run of 9bdbb1a. As in sign-off, upmix_core,
upmix_ifamp, upmix_bias and upmix_lobias are the merged extractions of their
layouts (Magic, capacitance only, each device's fingers merged) and the tank
is schematic. The curves were run on 2ffa5f7, whose cells, benches and tone
measurement are those of 9bdbb1a. The two differ in the LO bias row's unit,
in the blocks' own benches and in how the layout scripts share their
helpers, which draw the same cells.

Conversion gain is measured with one transient for each IF frequency, with
the source, LO, load and mode sequence of the conversion bench (MODE falls at
550 ns). Each window must hold whole periods of both the IF and the RF tone,
so the high-mode window ends at 290 ns and the low-mode window opens at
310 ns, as in that bench, and each is 40 ns long at 50 and 100 MHz, 50 ns at
60 and 80 MHz, and 100 ns at 70 and 90 MHz. The tones are taken with the DFT
of scripts/tone.tcl. S11 is swept from 10 to 300 MHz in 2 MHz steps in both
modes, as the s11 bench does over the IF band.

At 50 MHz the curves give cg_high of 14.95 dB at tt and 14.01 dB at ss_hot,
with gain steps of 7.90 and 7.91 dB, as the conversion rows of the tables
do, and the worst S11 from 50 to 100 MHz is that of the s11 rows.

.. figure:: datasheet_conversion_gain.png

   Conversion gain against IF frequency, both modes, at tt and ss_hot. Bench
   curves, corners tt and ss_hot, netlist: the four drawn blocks extracted,
   the tank schematic. Drawn by plots/conversion_gain.gp.

.. figure:: datasheet_s11.png

   Differential S11 at the IF port against 100 ohm, both modes, at tt. Bench
   curves, corner tt, netlist: the four drawn blocks extracted, the tank
   schematic. Drawn by plots/s11.gp.

Two-tone linearity of the model
-------------------------------

The IIP3 rows are judged on the behavioural model (model/upmix.va), whose
parameters the model bench fits at each corner from block simulations of the
extracted blocks. The plots below come from the model_sweep bench of
bench/datasheet.toml at tt, which makes the same fit and then runs the
model's two-tone transient at input levels from -35 to -15 dBm per tone
(tones at 50 and 55 MHz, IM3 at LO + 45 and LO + 60 MHz, high mode from 500
to 700 ns and low mode from 800 to 1000 ns). The intercepts are read at
-25 dBm per tone, as in the model bench, and referred to the available power
of the 100 ohm source: -5.08 dBm in high mode and 2.21 dBm in low mode at tt.

The model's third-order term is a plain cubic, so it describes the mixer
only well below the intercept. The high-mode fundamental already compresses
at -15 dBm per tone. A transistor two-tone at tt with the same tones and
windows gives -4.77 dBm in high mode and 2.15 dBm in low mode, so the model
reads 0.31 dB low and 0.05 dB high (doc/linearity.rst, ``make linearity``,
on 3d5f31a, whose cells are those of 9bdbb1a). The same record holds ss_cold
and ss_hot, where the model lies within 0.43 dB of the transistors.

.. figure:: datasheet_model_twotone.png

   Output of the model around the upper sideband with two tones of -25 dBm,
   both modes. Bench model_sweep, corner tt, netlist: model fitted on the
   extracted blocks. Drawn by plots/model_twotone.gp.

.. figure:: datasheet_model_im3.png

   Fundamental and IM3 per tone against input level, both modes, with the
   lines of slope 1 and 3 through the -25 dBm point meeting at the
   intercept. Bench model_sweep, corner tt, netlist: model fitted on the
   extracted blocks. Drawn by plots/model_im3.gp.

Layout
------

Every transistor block is drawn. The tank stays schematic, because the kit has
no inductor.

============  ===============  ========
cell          size (um)        area
============  ===============  ========
upmix_core    73.3 by 49.7     3644 um²
upmix_ifamp   107.1 by 93.1    9967 um²
upmix_bias    111.1 by 67.8    7532 um²
upmix_lobias  75.4 by 46.8     3529 um²
============  ===============  ========

The pictures are drawn by scripts/layout_png.py from build/layout/CELL.gds,
which layout/CELL.tcl writes (``make layout-png``), as the scripts draw them
at 9bdbb1a.

.. figure:: upmix_core_layout.png

   upmix_core: the pair, the degeneration resistor and its switch, the tails
   and the quad.

.. figure:: upmix_ifamp_layout.png

   upmix_ifamp: the head source, the two inverters, the feedback resistors
   between dummies, the gate bias resistors and the coupling capacitors.

.. figure:: upmix_bias_layout.png

   upmix_bias: the mirror masters, the cascodes and the VBG replica, the head
   units, the constant-gm reference and the string of feedback-resistor
   copies.

.. figure:: upmix_lobias_layout.png

   upmix_lobias: the coupling capacitors, the divider and the two gate feeds.

Regenerating
------------

``make datasheet`` builds the layout and the model, runs the curves bench at
tt and then at ss_hot and the model_sweep bench at tt, draws the plots with the gnuplot scripts in plots/ and writes
datasheet_tables.rst with scripts/datasheet.tcl. It installs gnuplot-nox
when gnuplot is missing, and CI never runs it. The tables are read from the
sign-off run in build/signoff/upmix and build/signoff/core, named by
DATASHEET_RUN. Another run's folders are given with DATASHEET_UPMIX and
DATASHEET_CORE (``make datasheet-tables`` writes the tables alone), for
example::

   make datasheet-tables DATASHEET_RUN="CI run of 9bdbb1a" \
       DATASHEET_UPMIX=CLONE/build/signoff/upmix \
       DATASHEET_CORE=CLONE/build/signoff/core

where CLONE is the clean clone that CI ran in.

signoff writes "schematic" in the netlist column of values.csv for every row
of the whole mixer even when the drawn blocks are extracted. The script therefore
names the source of each figure from the netlists that the run simulated,
as scripts/results_table.tcl does. A row without a figure is printed as not
run, with its reason, and the script warns about it.
