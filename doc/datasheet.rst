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
                       through a 1 nF off-chip DC block per side (the
                       benches' value), self-biased near 0.7 V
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

The gain step is lowest where the pair is hot and slow against low poly
resistance, at ss, 1.62 V, 85 C with low R and C, a crossing that no locked
corner holds. There ``make crossings`` (run of 0d84b27, every transistor
block extracted, tank schematic) gives 6.50 dB nominal and 6.40 dB on the
lowest of the ten fixed seeds (seed 8), 0.40 dB above the 6 dB minimum. The
I/Q pair gives 6.49 dB nominal and 6.45 dB at worst there. The step is
highest at ff, 1.98 V, -40 C with high R and C, 9.65 dB on seed 5 of upmix.
doc/crossings.rst holds every figure of that run.

Performance
-----------

The start-up rows, here and in upmix_iq's tables, are read with the 1 nF
IF DC block per side of the ports table, and their time includes the IF
pins. At power-up the IF amplifier charges those blocks, so larger
blocks lengthen start-up in proportion.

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
no inductor. ``make layout`` also writes a LEF abstract of every drawn block
(build/lef/CELL.lef), whose pins are exactly the ports of the cell's
subcircuit in spice/, in its order, with VDD and VSS as power and ground.
The tops upmix, upmix_iq and upmix_iqdiv have xschem symbols in xschem/ with their pins
in the order of their subcircuits.

===============  ===============  =========
cell             size (um)        area
===============  ===============  =========
upmix_core       73.3 by 49.7     3644 um²
upmix_ifamp      107.1 by 93.1    9967 um²
upmix_bias       111.1 by 67.8    7532 um²
upmix_lobias     75.4 by 46.8     3529 um²
upmix_iqcore     147.4 by 49.7    7328 um²
upmix_lodiv      125.1 by 77.3    9676 um²
upmix_iqdivcore  147.4 by 128.8   18995 um²
===============  ===============  =========

upmix_iqcore is the I/Q pair's cell of two cores (see the I/Q core layout
below).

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

The transmit I/Q pair
---------------------

upmix_iq (spice/upmix_iq.spice) is the transmit I/Q pair: two mixer paths in
quadrature, added in one tank. One upmix_bias feeds both paths, each path has
its own upmix_ifamp and upmix_lobias, and both paths' cores stand in one
drawn cell, upmix_iqcore, mirror-symmetric about its centre line, where the
two cores' RF tracks join. The tank, upmix_iqtank, is the mixer's 7 nH tank
with its MIM retuned for the two quads (w=l=7.0, about 99 fF): the tank bench
reads a centre of 1976 MHz and a loaded Q of 4.89 at tt in the sign-off run
of c0ab6f8. With a fixed coil and MIM the centre follows the corners, 1938,
1937 and 2016 MHz at ss_cold, ss_hot and ff_cold in that run, and the
flatness row judges the band at every corner.

==================  =========  =====================================================
port                direction  signal
==================  =========  =====================================================
IFIP, IFIN          in         I path's IF, 50 to 100 MHz differential from a 100
                               ohm source, as the mixer's IF port
IFQP, IFQN          in         Q path's IF, the same, leading IFIP - IFIN by 90
                               degrees for the wanted sideband
LOIP, LOIN          in         I path's LO, 1900 MHz, as the mixer's LO port
LOQP, LOQN          in         Q path's LO, the same, lagging LOIP - LOIN by 90
                               degrees
MODE                in         gain mode of both paths, high selects high gain
IREF                in         reference current, 50 uA into the cell
RFP, RFN            out        RF, 1950 to 2000 MHz to the PA driver, tank nodes at
                               VDD, 0.5 pF load per side
VDD, VSS            supply     1.62 to 1.98 V, ground
==================  =========  =====================================================

Sideband convention. The LO's I leads its Q by a quarter period, and the
IF's Q leads its I by 90 degrees (I is sin(wIF·t), Q is cos(wIF·t)). The
tank then adds the two paths' upper sidebands, LO + IF, in phase and their
lower sidebands, LO - IF, in opposition, so the pair sends out LO + IF
(1950 to 2000 MHz) and rejects the image LO - IF (1800 to 1850 MHz). With I
leading Q at both ports it sends out the image instead. The image rejection
is the wanted sideband over the image at RFP - RFN, and the single-sideband
gain is the wanted sideband over the I port's differential IF voltage. The
carrier leakage is the LO at 1900 MHz at RFP - RFN against each mode's own
wanted sideband, referred to -20 dBm on each IF port. The conversion bench,
bench/iq_conversion.spice, drives -30 dBm of 50 MHz on each IF port and a
1900 MHz square LO on each LO port, the Q sources a quarter period after the
I sources, and reads both sidebands and the LO with the DFT of
scripts/tone.tcl over whole periods of each tone (250 to 290 ns in high mode,
310 to 350 ns in low mode).

I/Q pair performance
--------------------

.. include:: datasheet_iq_tables.rst

I/Q pair image rejection curves
-------------------------------

``make iq-curves`` runs the iq_curves bench of bench/iq_datasheet.toml at tt
on the circuit of bench/iq_conversion.spice, with every drawn block its
merged extraction and the tank schematic, and writes doc/iq_curves.rst with
its tables. The figure below and those tables come from its run on c0ab6f8
(the same cells as the sign-off run above). With ideal quadrature the
rejection is 71.5 to 82.0 dB in high mode and 81.8 to 86.5 dB in low mode
from 50 to 100 MHz. Against the LO's quadrature error at 50 MHz it follows
the pure phase error's 10 log10((1 + cos e) / (1 - cos e)) within 0.4 dB from
1 degree on: 41.4 dB at 1 degree, 32.0 dB at 3 and 27.5 dB at 5 in high
mode, so 30 dB holds up to about 3.8 degrees of LO quadrature error with no
mismatch. The high-mode windows of these curves span 240 to 270 ns, where the
transient record (doc/transients.rst) finds a disturbance of the solver that
lowers a rejection near 80 dB by up to about 10 dB. The curves were not run
again, so the ideal-quadrature figures above 70 dB may carry it. At 30 to
40 dB it moves the rejection by about 0.03 to 0.1 dB.

.. figure:: datasheet_iq_image_rejection.png

   Image rejection against LO quadrature error (IF 50 MHz) and against IF
   frequency (ideal quadrature), both modes. Bench iq_curves, corner tt,
   design of c0ab6f8, netlist: upmix_bias, upmix_iqcore, upmix_ifamp and
   upmix_lobias extracted, upmix_iqtank schematic. Drawn by
   plots/iq_image_rejection.gp.

I/Q pair over 40 seeds
----------------------

``make iq-seeds`` runs the conversion bench of signoff/upmix_iq.toml at tt
over 40 fixed mismatch seeds, with every drawn block its merged extraction
and the tank schematic, and writes the table below with scripts/iq_seeds.tcl.
It was run on f51139a, whose cells are those of the sign-off run above. The
image rejection stays at or above 32.8 dB on every seed, and both modes are
worst on seed 18. The carrier leakage stays at or below -29.2 dBc in high mode and
-28.1 dBc in low mode, both worst on seed 34, and no seed misses a limit of
the ten-seed rows. The ten fixed seeds of the sign-off rows are seeds 1 to
10 of these 40, with the same figures.

.. include:: iq_seeds.rst

I/Q core layout
---------------

.. figure:: upmix_iqcore_layout.png

   upmix_iqcore, 147.4 by 49.7 um (7328 um²): the I path's core on the left
   and the Q path's, its mirror image, on the right. RFP and RFN cross the
   centre line at the quad rows' height with the quad's VSS track between
   them, and VSS, VTAIL and MODE bridge the tail rows. Drawn by
   scripts/layout_png.py from the GDS that layout/upmix_iqcore.tcl writes.

The I/Q pair on one LO port
---------------------------

upmix_iqdiv (spice/upmix_iqdiv.spice) is the I/Q pair of the previous
sections with its four LO phases made on chip. One LO2 port at 3800 MHz
drives upmix_lodiv, a CML divide-by-two whose master latch drives the I
quads and whose slave latch drives the Q quads a quarter LO period later.
The divider and the I/Q core form one drawn cell, upmix_iqdivcore, so the
four LO routes between them are extracted with it. The IF ports, MODE, IREF,
RFP, RFN and the supplies are those of upmix_iq, and so is the sideband
convention: the divider's I leads its Q, so the IF's Q must lead its I for
the wanted sideband LO + IF.

==========  =========  =====================================================
port        direction  signal
==========  =========  =====================================================
IFIP, IFIN  in         I path's IF, as upmix_iq
IFQP, IFQN  in         Q path's IF, leading IFIP - IFIN by 90 degrees
LO2P, LO2N  in         LO2, 3800 MHz square wave (twice the LO), 0.8 V
                       peak-to-peak per side open circuit from 50 ohm per
                       side, 50 ps edges, AC coupled on chip; duty cycle
                       50 ± 0.5 percent
MODE        in         gain mode of both paths, high selects high gain
IREF        in         reference current, 50 uA into the cell
RFP, RFN    out        RF, 1950 to 2000 MHz, tank nodes at VDD, 0.5 pF load
                       per side
VDD, VSS    supply     1.62 to 1.98 V, ground
==========  =========  =====================================================

The LO2 duty cycle is part of the quadrature. The master and the slave take
opposite LO2 edges, so a duty error moves the Q phases against the I phases.
``make iqdiv-duty`` (doc/iqdiv_duty.rst, run of d7aba89 at tt, every
transistor block extracted, no mismatch) gives 56.7 and 56.3 dB of image
rejection in high and low mode at 50 percent, 41.6 and 41.5 dB at 49 percent
and 45.3 dB in both modes at 51 percent. The lag of Q behind I moves by 0.76
degree for each percent, less than the 1.8 degrees that a switch exactly at
the LO2 crossing would give. Within the port's 0.5 percent the duty costs at
most about 0.4 degree.

The divider works from far less drive than the port's nominal level.
``make lodiv-sensitivity`` (doc/lodiv_sensitivity.rst, the run of d7aba89's
cells, divider in upmix_iqdivcore extracted, with its real load) finds the
least drive that divides at 3.5 and 4 GHz to be 0.202 and 0.173 V
peak-to-peak per side at tt and 0.173 and 0.148 V at ss_cold, against 0.8 V
nominal and the 0.4 V at which the low-drive rows are held. The drive needed
falls with frequency, and at ss_cold the divider divides 5.5 and 6 GHz from
the smallest drive tried (0.02 V). That suggests a latch loop running on its
own near half that frequency, but its free-running frequency was not
measured.

.. figure:: lodiv_sensitivity.png

   Least LO2 drive that divides against LO2 frequency, at tt and ss_cold.
   Bench lodiv_sensitivity, netlist: upmix_bias and upmix_iqdivcore
   extracted, upmix_iqtank schematic. Drawn by plots/lodiv_sensitivity.gp.

Performance of the pair on its divider
--------------------------------------

At the six crossings of the specification's ranges (doc/crossings_iqdiv.rst,
outside sign-off) every figure meets its row. The gain step is lowest at ss,
1.62 V, 85 C with low R and C (6.46 dB), the quadrature error is largest
there (0.29 degree), and the power reaches 24.51 mW at ff, 1.98 V, -40 C with
high R and C.

The start-up rows of the pair on its divider hold the bias nodes alone, with
LO2 still, because a latch loop with a still clock latches or runs at its
own frequency. Their time therefore leaves out the IF pins, which charge
through their DC blocks as the mixer's do.

.. include:: datasheet_iqdiv_tables.rst

The pair on its divider over 40 seeds
-------------------------------------

``make iqdiv-seeds`` runs the conversion bench of signoff/upmix_iqdiv.toml
at tt over 40 fixed mismatch seeds, with every drawn block its merged
extraction and the tank schematic, and writes the table below (run of
396d1b0, whose cells are those of d7aba89). The divider's latches and buffers
carry their own mismatch, so their phase error adds to the paths' gain
match. The image rejection stays at or above 35.49 dB in high mode (seed 4)
and 34.82 dB in low mode (seed 28), and the carrier leakage at or below
-28.47 dBc in high mode (seed 11) and -26.46 dBc in low mode (seed 30). No
seed misses a limit of the ten-seed rows. The lowest rejection is above
upmix_iq's 32.8 dB over its 40 seeds on external LO phases.

.. include:: iqdiv_seeds.rst

Divider layout
--------------

.. figure:: upmix_iqdivcore_layout.png

   upmix_iqdivcore, 147.4 by 128.8 um (18995 um²): the drawn I/Q core at the
   bottom and the drawn divider above it on the centre line, the master
   latch and I buffer on the left and the slave latch and Q buffer, their
   mirror image, on the right. Drawn by scripts/layout_png.py from the GDS
   that layout/upmix_iqdivcore.tcl writes.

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

The I/Q pair's tables, datasheet_iq_tables.rst, are written by
scripts/datasheet_iq.tcl from a sign-off run of signoff/upmix_iq.toml
(``make datasheet-iq-tables``, with the run's folder in DATASHEET_IQ and its
name in DATASHEET_RUN). ``make iq-curves`` writes iq_curves.rst and the
image rejection figure, and ``make iq-seeds`` writes iq_seeds.rst. CI runs
none of the three. The tables of the pair on its divider,
datasheet_iqdiv_tables.rst, come from the same script given a sign-off run
of signoff/upmix_iqdiv.toml (``make datasheet-iqdiv-tables``, with the run's
folder in DATASHEET_IQDIV), and ``make lodiv-sensitivity``, ``make
iqdiv-duty`` and ``make iqdiv-seeds`` write the other records of this
section.

signoff writes "schematic" in the netlist column of values.csv for every row
of the whole mixer even when the drawn blocks are extracted. The script therefore
names the source of each figure from the netlists that the run simulated,
as scripts/results_table.tcl does. A row without a figure is printed as not
run, with its reason, and the script warns about it.
