.. Written by scripts/linearity.tcl (make linearity); do not edit by hand.

Linearity record
================

The specification's intercept rows are judged on the behavioural model, so we check the
model's IIP3 against one transistor two-tone per mode at tt. Both runs use the tones and
windows of the model bench (scripts/model.tcl): two tones at 50 and 55 MHz of -25 dBm
available power each from the 100 ohm source, the LO at 1900 MHz, high mode in the window
from 500 to 700 ns and low mode from 800 to 1000 ns, and IM3 read at LO + 45 and LO + 60 MHz.
Each intercept is the lower of the two products' and is referred to the source's available
power.

The transistor figures come from bench twotone of bench/linearity.toml at tt, with the core
extracted from its layout and the other blocks as schematics. The model figures come from
bench model of signoff/upmix.toml at tt, whose fits read the same extracted core. Both runs
were made from commit 1367dc7.

   ====== =========== ========= ============
   mode   transistor  model     model less
          IIP3 (dBm)  IIP3      transistor
   ====== =========== ========= ============
   high         -4.70     -5.97        -1.27
   low           2.23      0.82        -1.41
   ====== =========== ========= ============

The model lies below the transistors by at most 1.41 dB in both modes, within the 2 dB that we allow, so no term was added.
The model's third-order terms include the IF amplifier's own, fitted at its inverter
outputs: g3 came out at 0.5377 A/V3 in high mode and 0.04605 A/V3 in low mode.
