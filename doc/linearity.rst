.. Written by scripts/linearity.tcl (make linearity); do not edit by hand.

Linearity record
================

The specification's intercept rows are judged on the behavioural model, so we check the
model's IIP3 against a transistor two-tone in each mode at tt and at both slow corners.
Both runs use the tones and windows of the model bench (scripts/model.tcl): two tones at
50 and 55 MHz of -25 dBm available power each from the 100 ohm source, the LO at 1900 MHz,
high mode in the window from 500 to 700 ns and low mode from 800 to 1000 ns, and IM3 read
at LO + 45 and LO + 60 MHz. Each intercept is the lower of the two products' and is referred
to the source's available power.

The transistor figures come from bench twotone of bench/linearity.toml, with upmix_bias, upmix_core, upmix_ifamp, upmix_lobias extracted from their layouts and upmix_tank as schematic.
The model figures come from bench model of signoff/upmix.toml at the same corner, whose
fits read the same extracted cells. Every run was made from commit 3d5f31a.

   ======== ====== =========== ========= ============
   corner   mode   transistor  model     model less
                   IIP3 (dBm)  IIP3      transistor
   ======== ====== =========== ========= ============
   tt       high         -4.77     -5.08        -0.31
   tt       low           2.15      2.21         0.05
   ss_cold  high         -6.29     -6.72        -0.43
   ss_cold  low           0.36      0.26        -0.09
   ss_hot   high         -4.19     -4.57        -0.38
   ss_hot   low           2.30      2.01        -0.29
   ======== ====== =========== ========= ============

The model lies within 0.43 dB of the transistors in every row (furthest under them, high mode at ss_cold), inside the 1.0 dB that we allow.
