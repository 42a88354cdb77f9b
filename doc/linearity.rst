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

The transistor figures come from bench twotone of bench/linearity.toml, with the core
extracted from its layout and the other blocks as schematics. The model figures come from
bench model of signoff/upmix.toml at the same corner, whose fits read the same extracted
core. Every run was made from commit 61c37df.

   ======== ====== =========== ========= ============
   corner   mode   transistor  model     model less
                   IIP3 (dBm)  IIP3      transistor
   ======== ====== =========== ========= ============
   tt       high         -4.83     -5.13        -0.30
   tt       low           2.10      2.17         0.08
   ss_cold  high         -6.39     -6.81        -0.42
   ss_cold  low           0.27      0.20        -0.06
   ss_hot   high         -4.29     -4.66        -0.37
   ss_hot   low           2.20      1.95        -0.25
   ======== ====== =========== ========= ============

The model lies within 0.42 dB of the transistors in every row (furthest under them, high mode at ss_cold), inside the 1.0 dB that we allow.
