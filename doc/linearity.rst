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
core. Every run was made from commit aa6145b.

   ======== ====== =========== ========= ============
   corner   mode   transistor  model     model less
                   IIP3 (dBm)  IIP3      transistor
   ======== ====== =========== ========= ============
   tt       high         -4.71     -5.97        -1.27
   tt       low           2.24      0.82        -1.43
   ss_cold  high         -6.11     -7.86        -1.75
   ss_cold  low           0.35     -1.52        -1.87
   ss_hot   high         -4.23     -5.48        -1.25
   ss_hot   low           2.35      0.31        -2.04
   ======== ====== =========== ========= ============

The model misses by 2.04 dB (under the transistors, low mode at ss_hot), more than the 1.0 dB that we allow.
