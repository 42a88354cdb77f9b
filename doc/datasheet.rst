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
gain of the four corners in the CI run of 2484ca7. As in sign-off, upmix_core
is the merged extraction of its layout (Magic, capacitance only, each
device's fingers merged) and the other cells are schematic. The curves were
run on bb306ab, whose cells, benches and tone measurement are those of
2484ca7.

Conversion gain is measured with one transient for each IF frequency, with
the source, LO, load and mode sequence of the conversion bench (MODE falls at
550 ns). Each window must hold whole periods of both the IF and the RF tone,
so the high-mode window ends at 290 ns and the low-mode window opens at
310 ns, as in that bench, and each is 40 ns long at 50 and 100 MHz, 50 ns at
60 and 80 MHz, and 100 ns at 70 and 90 MHz. The tones are taken with the DFT
of scripts/tone.tcl. S11 is swept from 10 to 300 MHz in 2 MHz steps in both
modes, as the s11 bench does over the IF band.

At 50 MHz the curves give cg_high of 15.01 dB at tt and 14.08 dB at ss_hot,
with gain steps of 7.88 and 7.89 dB, as the conversion rows of the tables
do, and the worst S11 from 50 to 100 MHz is that of the s11 rows.

.. figure:: datasheet_conversion_gain.png

   Conversion gain against IF frequency, both modes, at tt and ss_hot. Bench
   curves, corners tt and ss_hot, netlist: upmix_core extracted, other cells
   schematic. Drawn by plots/conversion_gain.gp.

.. figure:: datasheet_s11.png

   Differential S11 at the IF port against 100 ohm, both modes, at tt. Bench
   curves, corner tt, netlist: upmix_core extracted, other cells schematic.
   Drawn by plots/s11.gp.

Two-tone linearity of the model
-------------------------------

The IIP3 rows are judged on the behavioural model (model/upmix.va), whose
parameters the model bench fits at each corner from block simulations of the
extracted core. The plots below come from the model_sweep bench of
bench/datasheet.toml at tt, which makes the same fit and then runs the
model's two-tone transient at input levels from -35 to -15 dBm per tone
(tones at 50 and 55 MHz, IM3 at LO + 45 and LO + 60 MHz, high mode from 500
to 700 ns and low mode from 800 to 1000 ns). The intercepts are read at
-25 dBm per tone, as in the model bench, and referred to the available power
of the 100 ohm source: -5.13 dBm in high mode and 2.17 dBm in low mode at tt.

The model's third-order term is a plain cubic, so it describes the mixer
only well below the intercept. The high-mode fundamental already compresses
at -15 dBm per tone. A transistor two-tone at tt with the same tones and
windows gives -4.83 dBm in high mode and 2.10 dBm in low mode, so the model
reads 0.30 dB low and 0.08 dB high (doc/linearity.rst, ``make linearity``,
on 61c37df, whose cells are those of 2484ca7). The same record holds ss_cold
and ss_hot, where the model lies within 0.42 dB of the transistors.

.. figure:: datasheet_model_twotone.png

   Output of the model around the upper sideband with two tones of -25 dBm,
   both modes. Bench model_sweep, corner tt, netlist: model fitted on the
   extracted core. Drawn by plots/model_twotone.gp.

.. figure:: datasheet_model_im3.png

   Fundamental and IM3 per tone against input level, both modes, with the
   lines of slope 1 and 3 through the -25 dBm point meeting at the
   intercept. Bench model_sweep, corner tt, netlist: model fitted on the
   extracted core. Drawn by plots/model_im3.gp.

Layout
------

upmix_core (the pair, the degeneration resistor and its switch, the tails and
the quad) measures 73.3 by 49.7 um. The picture is drawn by
scripts/layout_png.py from build/layout/upmix_core.gds, which
layout/upmix_core.tcl writes (``make layout-png``).

.. figure:: upmix_core_layout.png

   Layout of upmix_core as layout/upmix_core.tcl draws it at 1672c9c, unchanged
   at 2484ca7, rendered by ``make layout-png``.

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

   make datasheet-tables DATASHEET_RUN="CI run of 2484ca7" \
       DATASHEET_UPMIX=CLONE/build/signoff/upmix \
       DATASHEET_CORE=CLONE/build/signoff/core

where CLONE is the clean clone that CI ran in.

signoff writes "schematic" in the netlist column of values.csv for every row
of the whole mixer even when the core is extracted. The script therefore
names the source of each figure from the netlists that the run simulated,
as scripts/results_table.tcl does. A row without a figure is printed as not
run, with its reason, and the script warns about it.
