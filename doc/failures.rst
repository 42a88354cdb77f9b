Design failures
===============

Each failure met while the design was built, with its cause and fix. The
figures come from the schematic netlist, run with ``signoff sim`` at the
corner named. One limit was missed, the 6 dB minimum of the gain step at a
crossing of the specification's ranges (ss, 1.62 V, 85 C with low R and C,
on the lowest mismatch seed), and its attempts are under Core and bias. The
crossings and their figures are in doc/crossings.rst.

IF amplifier
------------

Head source out of saturation at ss_cold
   The first head-source unit (pfet_01v8, w=10, l=0.5, two fingers, 40
   units) left HEAD at 1.45 to 1.48 V against the 1.62 V supply, 56 to
   85 mV short of saturation, with 0.71 to 0.79 mA per side. The unit is now
   w=30, l=0.35 with six fingers, the inverters are wider, and the PMOS well
   is tied to HEAD, which alone gained about 30 mV. The margin at ss_cold is
   now 82 mV.

Low inverter gm
   The first inverters (nfet_01v8_lvt 40/0.15, pfet_01v8_lvt 80/0.35) gave
   15.5 mS, Rin of 72 ohm and a gain of 1.14 at tt, because the PMOS ran in
   strong inversion at gm/ID near 5. The PMOS was widened to 350 um and the
   NMOS to 80 um, which gives 23 mS and 50 ohm at tt.

Gain spread with the poly corner
   At ff, 1.62 V, 85 C with low R and C (crossing ff_hot_lv) cg_high was
   9.82 dB against 14.55 dB at tt (conversion bench, schematic, commit
   4c8a9a1). The head source gave a fixed copy of IREF, so the inverters' gm
   stayed put while Rf followed the poly corner, and the IF amplifier's gain
   (GP - GN over the port at 50 MHz, .ac of the s11 network) fell from 1.96
   to 1.38 between the two R/C ends there. The head is now fed by a
   constant-gm reference built on copies of Rf. The attempts, with
   cg_high from the conversion bench on the schematic:

   1. Plain beta multiplier, nfet_01v8_lvt 4/0.18 at the inverter's current
      density, K of 4, nine Rf units. IF gain 2.02 at tt and 1.68 at
      ff_hot_lv (.op and .ac only), but the supply current at ss_cold was
      3.20 mA, under the 3.3 mA floor of startup_current. With only 50 to
      70 mV across the resistor, short-channel effects and the branches'
      unequal drain voltages set the current. Dropped.
   2. Plain multiplier with l=1, K of 8, thirteen units. cg_high 14.72 dB
      at tt and 11.70 dB at ff_hot_lv (3.02 dB below). gm·Rf rose 8 to 13
      percent from 1.62 to 1.98 V through the PMOS pair's drain voltages,
      and ss_cold drew 3.40 mA. L of 0.5 or 2 and K of 4 or 6 left the
      worst IF gain 1.49 to 1.90 dB below tt. Dropped.
   3. Long lvt PMOS pair (l=2) with an output branch. The supply
      sensitivity fell to 3 percent, but the output device's drain sat on
      VPB, the head ratio fell to 16.9 at ss_cold and ss_cold_lowrc lost
      1.68 dB of IF gain against tt. Dropped.
   4. Replica multiplier, kept: the left branch is one inverter at 1/22
      scale on a head unit, and a level-shift PMOS puts the right head
      unit at the same drain voltage, so the head copies the reference at
      21.5 per side at any supply. cg_high 14.72 dB at tt and 11.59 dB at
      ff_hot_lv, 3.13 dB below. The IF gain at ff_hot_lv is 1.69 (1.80
      with high R and C there).
   5. Inverter PMOS lengthened to 0.40, 0.45 and 0.50 um, width scaled, on
      top of attempt 4. The IF gain at ff_hot_lv came within 1.32, 1.21
      and 1.15 dB of tt, but the head's saturation margin fell to 20, -3
      and -18 mV at ss_cold_lowrc. Dropped.

   On the schematic the aim of about 3 dB between tt and the worst
   crossing was met only roughly (3.13 dB). On the merged design with the
   core extracted it is 2.95 dB: 14.65 dB at tt (sign-off run of 3f0ea62)
   against 11.70 dB at ff_hot_lv (crossing run of 3f0ea62). The IF amplifier still gives up about 1.5 dB at
   ff_hot_lv, half through the PMOS gm at ff and 85 C and half through
   gds (gds·Rf of 0.30 against 0.21 at tt). The rest is the pair's fixed
   tail current and the tank.

Feedback resistors set the gain spread over seeds
   The feedback resistors were res_generic_po w=2 l=6.2. The kit gives that
   poly a body mismatch only, 0.12/sqrt(w·l) with w and l in um, which is
   3.4 percent at 12.4 um², and the amplifier's gain moves 1.2 times as
   much as Rf. Two IF amplifiers in an I/Q pair would then differ by about
   0.35 dB (sigma). XRFP, XRFN and the fourteen copies in upmix_bias are now
   w=5.3 l=16.7 (88.5 um², 1.3 percent, 153.1 against 153.3 ohm at tt), so
   the string keeps the feedback resistor's width and unit. cg_high from
   ``signoff sim signoff/upmix.toml conversion --corner tt --samples 40``
   (core merged extraction, other cells schematic):

   .. list-table::
      :header-rows: 1

      * - resistors
        - no mismatch
        - ten fixed seeds (samples 1 to 10)
        - 40 seeds
      * - w=2 l=6.2 (cells of 4f775fc)
        - 15.007 dB
        - 14.00 to 15.95 dB
        - 14.00 to 15.95 dB, sigma 0.467 dB
      * - w=5.3 l=16.7 (cells of 7e0978a)
        - 15.004 dB
        - 14.34 to 15.61 dB
        - 14.27 to 15.70 dB, sigma 0.365 dB

   The same run on af46d34, with every transistor block drawn and
   extracted, gives 14.954 dB with no mismatch, 13.92 to 15.60 dB over the
   ten seeds and 13.92 to 15.93 dB over 40 seeds (sigma 0.391 dB). The
   extracted netlists list their devices in another order, so each seed
   draws other values, and the two 40-seed sigmas agree within what 40
   samples resolve.

   The spread fell by less than the resistors' share alone would suggest,
   because the rest of it stays: about 0.31 dB sigma, estimated from the
   difference of squares and not measured block by block, which the pair,
   the tails and the bias set. Within one mixer that part is common to both
   modes, and in an I/Q pair the shared bias part is common to both paths.

Head current 9 percent low
   40 units gave 0.91 mA per side at tt, because the diode unit sits at a
   drain voltage of 1.05 V below VDD and the head at 0.60 V, and l=0.35 has strong
   channel-length modulation. The head is 44 units.

Core and bias
-------------

Pair out of saturation at the LO crossing
   With a 40 um quad, a 40 um pair and the pair sources near 0.3 V, the pair
   had 39 mV of margin at ss_cold and 5 mV at ss_hot when both quad halves
   share the current. The quad and the pair are 60 um, and the replica
   resistor puts the pair sources near 0.24 V. In the whole mixer with the
   LO at its mean, which is the crossing, the pair keeps 77 mV over its Vdsat
   at ss_hot and more elsewhere, and the tails keep 47 mV or more, over the
   four corners and each process at both ends of supply and temperature
   (an operating-point deck run once with ``signoff sim``, outside CI).

Tail current 9 percent low
   With 20 units each tail carried 0.91 mA, because the master sits at a Vds
   of 0.73 V and the tails at 0.24 V, and l=0.5 has channel-length
   modulation. Each tail was made 22 units, which gave 1.0 mA at tt and
   raised the power from 7.22 to 7.54 mW (conversion, tt). That held only
   while the tails stayed saturated, and the crossings showed it did not
   (below), so the master now works at the tails' Vds and the tails are
   20 units again.

Gain step under 6 dB at a crossing
   The crossing run on commit 0d55f36 (conversion bench, schematic, 10
   fixed seeds) gave 6.23 dB at ss, 1.62 V, 85 C with low R and C and
   5.90 dB on its lowest seed, under the 6 dB minimum. A slow pair at
   85 C meets the low poly corner there, so (gm + gmb)·R/2 is smallest.
   Attempts, as the nominal step with its seed range at ss_hot_lowrc,
   ff_hot_lv and ff_cold_highrc (conversion bench, schematic):

   1. Halves w=4 l=10.95 (the old resistance), 22-unit tails: ff_hot_lv
      6.45 (6.25 to 6.67) dB. The wider strip narrowed the seeds.
   2. Halves w=6 l=16.5, 22-unit tails: ff_hot_lv seeds 6.31 to 6.63 dB.
   3. Halves w=6 l=18.15, 22-unit tails: 6.62 (6.45 to 6.80), 6.89 (6.74
      to 7.07) and 9.48 (9.31 to 9.63) dB.
   4. Halves w=6 l=18.3, 22-unit tails: 6.65 (6.49 to 6.84), 6.93 and
      9.52 (9.36 to 9.68) dB.
   5. Halves w=6 l=18.3, 20-unit tails with the matched master: 6.77 (6.56
      to 6.89), 7.03 and 9.51 (9.39 to 9.66) dB.
   6. Halves w=6 l=18.15, 20-unit tails with the matched master, kept:
      6.73 (6.53 to 6.85), 6.99 (6.80 to 7.12) and 9.47 (9.35 to 9.61) dB.

   On the merged design with the core extracted (signoff sim, 10 seeds,
   commit 63e7919), the seeds give 6.52 to 6.74 dB at ss_hot_lowrc and
   9.41 to 9.56 dB at ff_cold_highrc, so the limit is met at both ends
   with 0.52 and 0.44 dB to spare.

Tails short of saturation at three crossings
   With 22 units compensating a master at 0.73 V of Vds, the tails kept
   only 36.7, 47.3 and 48.7 mV over Vdsat at ss_hot_lowrc, ff_hot_lv and
   ss_cold_lowrc (margins bench, schematic, 0d55f36), and carried 0.948
   to 1.005 mA. A device of one pair finger gated from VBG now holds the
   master's drain at SP's level, and the tails are 20 units.

VBG replica fed 10 percent high
   After the master moved to a low Vds, VTAIL rose 5 to 9 mV and the IREF
   copy that feeds the VBG replica, whose drain sits near 1 V, carried 50
   to 55 uA. That lifted SP by about 25 mV by accident. The copy is now
   cascoded like the master, and the tails lost their extra margin (29 mV
   at ss_hot_lowrc). The replica's resistor went from 5.2 to 5.7 kohm (46
   mV) and then to 6.2 kohm, where the tails keep 62 mV and the pair 103 mV
   or more at every crossing (margins bench, schematic, 63e7919).

Carrier leakage from the pair's offset
   The quad commutates the pair's offset current straight to the LO
   frequency, so the LO at the output follows the pair's Vt mismatch. With
   the 60 um by 0.15 um pair and the mended quad row (below), the ten fixed
   seeds at tt gave 5.8 to 17.4 mV in high mode and 0.07 to 9.6 mV in low
   mode (conversion bench, extracted core), against the 13 mV that the
   carrier-leakage rows allow. Attempts, on the schematic core over the same
   seeds at tt:

   1. Pair w=120 l=0.3 nf=20 (6 um fingers, four times the area), its
      replicas in the bias one such finger: 1.0 to 5.4 mV (high) and 0.4 to
      5.4 mV (low), cg_high 13.8 to 15.8 dB, but the step rose by 0.45 dB.
   2. Pair w=240 l=0.6: 0.15 to 2.9 mV and 0.3 to 4.5 mV, but cg_high fell
      by 2 dB and the step to 7.6 dB, because the long pair runs at a
      lower gm/ID.
   3. The first, with the degeneration halves shortened from 18.15 to
      16.3 um (132 ohm at tt) to re-centre the step, kept. The step is 6.49
      dB at ss_hot_lowrc and 9.50 dB at ff_cold_highrc (schematic, nominal
      seed), and the ten seeds on the extracted core give 1.1 to 7.7 mV in
      high mode and 0.4 to 4.7 mV in low mode (commit 2324caa). The
      start-up device that the bias gained later (below) comes ahead of the
      core in the netlist and shifts its mismatch draws. On 932ab7a the ten
      seeds give 1.0 to 10.9 mV in high mode and 0.2 to 7.5 mV in low mode,
      and 40 seeds of 363fe6e with that device gave 0.7 to 9.7 mV in high
      mode, so the limit holds with about 1.6 dB on the worst fixed seed.

   The design review's 40-seed run of 4f775fc (Design review, row 32)
   gave 15.62 mV in high mode on seed 23, so ten seeds under-sample the
   tail (high-mode rms 5.1 mV, with 13 mV near 2.5 sigma). With every
   transistor block drawn and extracted the devices come in another order
   and draw other values. 40 seeds at tt
   (``signoff sim signoff/upmix.toml conversion --corner tt --samples 40``,
   commit af46d34, every block's merged extraction) give 0.22 to 12.58 mV
   in high mode (rms 5.50 mV, worst seed 4) and 0.06 to 8.08 mV in low mode
   (worst seed 30). No seed of the 40 is over 13 mV, and the worst of them
   is one of the ten that the row holds. A trim of the pair's offset would
   remove the tail and has not been built.

   The longer pair follows mobility more than the velocity-saturated one,
   so the step's spread over the crossings grew from 2.8 to 3.0 dB and each
   end now has about 0.5 dB to its limit. The pair keeps 54.5 mV over its
   Vdsat at the LO crossing at ff_hot_lv_highrc, its lowest (margins bench,
   schematic).

IREF and VTAIL joined without an element
   A subcircuit cannot join two of its ports without an element. A
   one-square poly strip (res_generic_po) links IREF to VTAIL and drops
   2.5 mV.

Dead operating point of the VBG loop
   The cascodes XMC and XMC2 take their gates from VBG, and XMC2 feeds VBG
   through XMP1 and XMP2. With VBG near 0.5 V, XMC2 and XMN3 both work in
   weak inversion as equal devices, so the loop gain is close to one, and a
   few millivolts of mismatch give the loop a second, stable operating point
   there, with the master starved and the tails nearly off. Whether .op
   lands on it depends on the seed. The ramp of the startup bench does not
   come to rest on such a seed's dead targets, so that seed never settles.
   The runs below are ``signoff sim`` with 40 fixed seeds and the core
   extracted. 55aa665 is the design before the pair was resized (XMC, XMC2
   and XMN3 at w=3 l=0.15); 363fe6e is the resized design without a
   start-up.

   ========  ==========  ============  ====  ===========================
   commit    bench       corner        seed  figures of the dead seed
   ========  ==========  ============  ====  ===========================
   55aa665   startup     tt            36    2.26 mA, never settles
   55aa665   startup     ss_hot_lowrc  32    2.89 mA, never settles
   55aa665   startup     ss_hot_lowrc  36    2.87 mA, never settles
   55aa665   conversion  tt            36    4.13 mW, cg_high -4.24 dB
   55aa665   conversion  ss_hot_lowrc  32    4.78 mW, cg_high -1.89 dB
   55aa665   conversion  ss_hot_lowrc  36    4.79 mW, cg_high -0.90 dB,
                                             idd_change 21.7 %
   363fe6e   startup     ss_cold       37    1.52 mA, never settles
   ========  ==========  ============  ====  ===========================

   The live seeds of those runs draw 7.38 to 8.31 mW. On 363fe6e no seed of
   the conversion or startup bench came up dead at tt or ss_hot_lowrc, but
   the margin was thin. We cut the loop in a copy of the bias, drove both
   cascode gates from one swept source and read VBG, so that every
   operating point is a crossing of VBG with the source (.dc decks made
   from the startup runs of 363fe6e, outside sign-off). Below 0.8 V, VBG
   stayed only 3.5 to 25 mV above the source at tt and ss_hot_lowrc, and
   crossed it on 8 of the 40 seeds at ss_cold (8, 9, 12, 23, 32, 36, 37 and
   38).

   XMS4, an nfet_01v8_lvt of w=2 l=0.5 from VTAIL to VBG with its gate on
   VTAIL, is the start-up. Whatever part of IREF the master cannot take
   lifts VTAIL, and XMS4 carries it into XMN3 until XMC and its twin XMC2
   take IREF. Once live, VTAIL sits 0.3 to 0.4 V below VBG and XMS4 is off
   with its gate on its source. It is the last device of the cell, so the
   IF amplifier and the rest of the bias keep their mismatch draws for a
   given seed. The nominal figures did not move (conversion at tt 7.8124 mW
   and 15.00 dB, startup current 4.3369 mA, before and after), and the
   nominal start-up got shorter (736 to 525 ns at tt, 1250 to 914 ns at
   ss_cold). With XMS4 in place (709b060), no seed is dead:

   ============  ============  ========================================
   bench         corner        40 seeds
   ============  ============  ========================================
   startup       tt            4.11 to 4.57 mA, settles in 509 to 662 ns
   startup       ss_hot_lowrc  4.63 to 5.11 mA, settles in 457 to 611 ns
   startup       ss_cold       3.45 to 3.85 mA, settles in 826 to 1004 ns
   conversion    tt            7.41 to 8.23 mW, cg_high 14.01 to 15.92 dB
   conversion    ss_hot_lowrc  7.51 to 8.28 mW, cg_high 11.39 to 13.21 dB
   ============  ============  ========================================

   In the loop cut with XMS4, VBG stays at least 0.21 V above the source
   below 0.8 V on every one of the 40 seeds at tt, ss_hot_lowrc and
   ss_cold. We also drew IREF from a PMOS mirror in those decks, so that
   its pin cannot rise above the supply (the mirror's two devices change
   every seed's draws). At ss_cold the margin is then still 81 mV, where
   the bias without XMS4 had a dead point on 9 of the 40 seeds. The
   startup_mismatch and startup_current_mismatch rows hold the ten fixed
   seeds at tt.

Layout
------

Generator cells of zero size
   The generator printed "Mcon width must be at least 0.17um" and drew a
   0.002 um device, because the script had set ``units microns`` before
   calling it. The script now switches units only around reading the
   cell's fixed box.

Metal1 under its minimum area
   KLayout's deck found 78 m1.6 errors and Magic 234, all on the
   generator's lone gate contact pads. Every unit and dummy now has a
   metal1 strap along both rows of gate contacts.

Wire loads in the drawn schematic
   LVS refused spice/upmix_core.spice while it held the estimated wire
   capacitors, because an ideal element can't be drawn. They were removed
   once the core was extracted. The estimated poly capacitance of the
   wider degeneration halves went with them, because Magic extracts no
   capacitance under a resistor body. That is about 12 fF a half, against
   the 99 fF of wiring and the tails' junctions on SP and SN.

LO on the output from the quad row
   The extracted core put 6.7 mV of LO (differential peak) across the tank
   at tt with no mismatch, against 0.05 mV for the schematic, because each
   RF track ran beside one LO gate track. The couplings were C(LOGP,RFP) =
   C(LOGN,RFN) = 3.56 fF and C(LOGP,RFN) = C(LOGN,RFP) = 1.97 fF. The quad
   row's tracks are now ordered DP, RFP, VSS, RFN, DN from the top, so both
   RF tracks sit between the source tracks and see the gate tracks alike.
   All four couplings are now 1.66 fF, and the LO at the output is 0.09 mV
   in high mode and 0.06 mV in low mode (conversion bench, tt, extracted
   core, commit 55aa665). LOGP now couples more to DP than LOGN does (3.53
   against 2.05 fF). DP feeds both RF nets through the quad in turn, so
   that coupling is part of the 0.09 mV above.

Magic exits 0 after a script error
   A script error prints "Error parsing" and writes no GDS, but the exit
   status is 0. ``make layout`` deletes the old GDS first and fails when no
   new one is written.

Tank detuned on the extracted core
   Each RF node carries about 20 fF more wiring than the schematic's
   estimate, mostly coupling from the metal1 strips of the quad to the
   tracks that cross them. Flatness on the extracted core went from 0.07
   to 0.25 dB at tt, and XCtune went from 9.0 to 8.7 um square, which
   gives 0.076 dB (flatness bench, tt, extracted core).

Merged netlist of the new cells
   ``make layout`` stopped at the finger merge for all three new cells. The
   IF amplifier's head source has a source perimeter of 2221.8 um, which
   Magic writes as ps=2.2218k. The bias's poly resistors and the LO
   bias's res_high_po_0p69 units come with a body terminal and a length
   only, where the merge took the last three words as model and sizes. The
   LO bias has no transistor, which the merge refused as an empty
   extraction. scripts/merge_fingers.tcl now reads scale suffixes, finds a
   passive's model by its name, and fails for a missing transistor only
   where the schematic has one (tests/merge.test).

Guard rings of unequal height in the bias
   The first cut of upmix_bias had 140 mcon spacing errors in KLayout's
   deck (145 in Magic's), one n-well spacing error, 12 metal1 area errors
   and about 100 metal2 enclosures of via1 under the rule. Units of unequal
   height abutted on their guard rings, where the two rings' contact
   columns fell out of step. Those units now stand a gap apart, bridged on
   metal1 where the rings share a net. The gap is 1.8 um, so two wells
   across it keep 1.27 um. Single-finger gate straps are at least 0.4 um
   wide, and the string's metal2 folds run 0.2 um past their vias. The cell
   grew from 7288 to 7532 um².

IF amplifier match bench lost its first figure
   The IF amplifier's first bench read the high mode's S11 into a vector,
   ran the low mode, and then compared the two. The second ``ac`` opens a
   new plot, where that vector no longer exists, so every run ended in an
   ngspice error and gave no figure. That bench also repeated the s11
   bench line for line. The s11 bench now keeps the high mode's figure in a
   variable across the second analysis and prints the worse mode as s11_db,
   which the IF amplifier's row reads.

LO bias and tank
----------------

Quad gate above 1.98 V at ff_cold
   With the gate bias at 0.8·VDD the gate peaked at 1.984 V at ff_cold,
   because about 95 percent of the swing reaches the gate and the droop
   starts high just after a rising edge. The tap sits at 7/9 of VDD, and the
   peak is now 1.939 V.

MIM over its largest size
   The coupling capacitor was first drawn 31 um square, over the 30 um
   limit of cap_mim_m3_1. Each side now has two 22 um MIMs in parallel.

Tank centred low
   The tank was first tuned for 50 fF of quad drains, but the core puts
   83 fF on each RF node. The centre fell below the band, with flatness of
   0.31 dB at tt and 0.86 dB at ss_hot (flatness bench). The MIM went from
   9.42 to 9.0 um square, and flatness is now 0.07 dB at tt and 0.57 dB at
   ss_hot.

Model and its faults
--------------------

Drain admittance of the wrong sign on RFN
   The model bench drives RFP and RFN in antiphase for the drains' .ac, but
   first divided both sides' currents by the drive of RFP. The RFN side then
   read -100 fF and -45 uS at tt, and the bench's own check, which fails on
   an admittance that is not positive, stopped the run. Each side is now
   divided by its own drive, and both read 100 to 108 fF.

Resistor fault shorted the middle node to MODE
   The first patch of the resistor fault drew the degeneration halves
   0.6 um long. The layout script puts the track of the halves' middle node
   SM a contact head above each half, so with so short a body SM landed on
   the switch row's MODE track. The extracted core then had SP and SN tied
   to MODE through about 5 ohm, the quad's split in high mode read zero and
   the model bench stopped on its switching-voltage fit, which is a crash
   and not a catch. Lengths down to 2 um keep every other net as drawn (LVS
   then differs only in the resistor's length), so the patch now draws 2 um
   halves of about 16 ohm, and the model fails iip3_low at ss_cold with
   -6.54 dBm. The layout script is not safe below about 2 um, which the
   drawn 18.15 um is far from.

Model IIP3 under the transistors
   On the pair of four times the area (model bench and bench twotone of
   bench/linearity.toml, extracted core, commit d25625c), the model's IIP3
   read 1.52 to 2.48 dB under the transistor two-tone at tt, ss_cold and
   ss_hot, and model_agreement missed at tt, with the model 1.15 dB over the
   transistors in high mode. Four errors in the fits and the bench added up.

   1. The DC fits put the whole inverter output on the pair gates, but the
      1.8 pF MIMs work into the pair's gate capacitance, which the larger
      pair made four times bigger. The transistor two-tone at tt, run once
      with OUTP, OUTN, GP and GN saved, put 0.864 of OUTP - OUTN on GP - GN
      in high mode and 0.913 in low mode, where the degeneration bootstraps
      the gates. The model's pair thus saw a signal 1.3 dB too large in high
      mode, where it makes most of the IM3, and the gain read high. An .ac
      run of the amplifier driving the core now measures this coupling at
      50 MHz in each mode (0.867 and 0.915 at tt), and the cascade scales
      the amplifier's output by it.
   2. The amplifier was fitted against its own port voltage. Its input
      conductance falls as it compresses, so the port voltage expands (its
      IM3 is 62.5 dB under the tones at -25 dBm, tt) and undoes part of the
      compression. The model's port is a plain rin, so the amplifier is now
      fitted against the port voltage that rin would show for the same
      EMF. That moves a3/a1 from -4.48 to -2.90 per square volt at tt, and
      this term sets most of the low-mode IM3.
   3. A fifth-order fit over the pair's sweep of about 0.21 V each way read
      c3/c1 of the high mode 2 to 11 percent strong (-5.79 per square volt
      at tt and -6.90 at ss_cold, where a ninth-order fit gives -5.44 and
      -6.22). The odd fits are now seventh order.
   4. At the two-tone's 10 ps maximum step the model's own transient made
      IM3. In low mode at ss_hot the model bench read 1.59 dBm where the
      model's polynomial gives 2.23 dBm, and the same deck gave 2.15 to
      2.16 dBm at a maximum step of 5, 2 or 1 ps. The two-tone now steps at
      5 ps. The transistor two-tone at tt and ss_hot moves by 0.06 dB or
      less between a 10 ps and a 2 ps step.

   With all four, the linearity record (``make linearity``, extracted core,
   commit ce5ca5e) has the model within 0.42 dB of the transistors in every
   row:

   ======== ====== ================ ================
   corner   mode   before (dB)      after (dB)
   ======== ====== ================ ================
   tt       high   -2.01            -0.30
   tt       low    -1.52            0.06
   ss_cold  high   -2.48            -0.42
   ss_cold  low    -1.92            -0.08
   ss_hot   high   -1.83            -0.37
   ss_hot   low    -2.25            -0.29
   ======== ====== ================ ================

   The figures are model less transistor IIP3. The model bench of ce5ca5e
   gives cg_error_db of 0.17, 0.34, 0.30 and 0.11 dB at tt, ss_cold, ss_hot
   and ff_cold.

Resistor fault refused by the extraction match
   Since the merged extraction is simulated through its ``extracted`` key,
   sign-off matches it against the schematic first. The resistor fault drew
   the short halves in the layout script only, so the match refused the
   netlist (XR1 of L=36.3 in the schematic and L=4 in the layout, the halves
   taken in series) and the model bench measured nothing, which is no
   catch. The patch now makes the slip in the schematic too. With it the
   model bench at ss_cold (commit ce5ca5e) gives iip3_low of -5.32 dBm
   against the -5 dBm limit, and the transistor two-tone there gives
   -5.16 dBm. The -6.54 dBm in the entry above came from the earlier fits,
   which read low.

Model decks with a floating IREF
   The model bench first typed its own copy of the conversion bench's
   source, LO and supply lines, and kept IREF in the model's decks, where
   nothing takes it, so 50 uA flowed into a node held only by gmin. The
   figures were not moved by it, but a copy of the bench could drift from
   the bench itself. The conversion runs of the model bench are now built
   from bench/conversion.spice (scripts/decks.tcl, shared with the curves
   bench), the model's lines take the place of the mixer's instance, and
   IREF goes with it. The figures at tt came out the same to the last digit.

I/Q pair
--------

Tank read with the LO idle
   The tank bench first read the I/Q tank's centre and Q with the LO ports
   idle, so the quad gates rested at their DC level and all eight quad
   devices loaded RFP and RFN half on. It read 2073 MHz and a loaded Q of
   3.1 (tt, upmix_core extracted), where the mixer's own tank reads 1974 MHz
   and 4.96 by the tank bench's method. The bench now runs a 20 ns transient
   to read the quad gates' two levels on a flat part of the LO, then holds
   them on a static copy of the circuit in one LO state for the .ac sweep.

Tank centre low with the second quad
   With the mixer's MIM (w=l=7.4) the I/Q tank sat at 1954 MHz (Q 4.90,
   tank bench, tt, upmix_core extracted) and, once the I/Q core was drawn
   with its joining tracks, at 1952 MHz (Q 4.89, tt, upmix_iqcore
   extracted, commit 471ee7b with the drawn core merged). The MIM is now
   w=l=7.0, about 11 fF less across the tank, which gives 1976 MHz and a
   loaded Q of 4.89 on the same run's netlists.

Tank centre row written for every corner
   The tank's centre row was first written for all four corners with the
   band's 1950 to 2000 MHz. In the sign-off run of c0ab6f8 it read 1976 MHz
   at tt, 1938 at ss_cold, 1937 at ss_hot and 2016 at ff_cold, because the
   coil is fixed and the MIM and the quads' capacitance follow their
   corners. The row judges the tuning, so it now runs at tt alone, and the
   band at every corner is judged by iq_flatness (0.39 dB at most in the
   same run). The datasheet's I/Q section quotes these corner figures from
   that run.

Seed record's table broken by a long label
   The first 40-seed record of the I/Q pair (run of f51139a) wrote its
   table with a first column 41 characters wide, and the carrier-leakage
   labels are 48, so the reStructuredText reader rejected the table
   ("Text in column margin"). scripts/iq_seeds.tcl now sizes the column to
   its longest label, and tests/iq_seeds.test checks that every entry
   starts under its column's rule.

Port switch of the S11 bench left at its first value
   The I/Q S11 bench drives the I port, then the Q port, in one deck.
   ``alter`` of a source's ``ac`` value in the control section was taken
   without a message and left the source as it was, so the pass meant for
   the Q port still drove the I port. The bench alters ``acmag`` and
   ``acphase`` instead, which ngspice does apply.

Supply parameter in the control section
   ``{vdd}``, the supply that signoff sets for each corner, is expanded in
   the circuit's lines but not in the control section, where ngspice
   stopped on it. The S11 bench's mode level now comes from a B source in
   the circuit that picks VDD or 0 by a selector voltage the control
   section alters.

Solver disturbance in the I/Q pair's windows
   The transient record on today's cells (runs of 7c3780d) found the pair's
   nominal high-mode image rejection 5 to 11 dB lower in the committed
   windows than in the long forms (76.28 against 84.66 dB at ff, 1.62 V,
   85 C with low R and C), from a disturbance between about 240 and 270 ns
   that appears with MODE held high and at both corners. Halving the
   largest time step shrinks it, so it comes from the solver; its cause was
   not found. One trial of the committed conversion bench with a 5 ps step
   read 87.77 and 86.55 dB, within the record's tolerance, at about 1.5
   times the CPU time. The benches keep 10 ps, because at the 30 dB limit
   the disturbance moves the figure by about 0.03 dB, and the miss stands
   in signoff/pending with the low-mode LO's 0.0316 mV over its settled
   value.

Benches and tools
-----------------

LO at the output read the IF tone's start
   The conversion bench switched its IF tone on at full amplitude, which
   left the 1 nF DC block and the gate coupling an offset of about 3 percent
   of the tone, decaying over 100 ns. The quad commutates that offset to the
   LO frequency, so lo_high_mv and lo_low_mv read 0.1016 and 0.0866 mV
   against settled values of 0.0846 and 0.0589 mV (conversion bench, tt,
   upmix_core extracted, commit 363fe6e; settled values from the bench's
   circuit held in one mode for 800 ns). The core bench's lo_low_mv read
   0.0708 against 0.0560 mV in the same way. Each IF tone now rises over its
   first 100 ns, and the conversion bench reads 0.0855 and 0.0616 mV at
   commit 12f9c27. doc/transients.rst has the record.

Noise bench read the LO on its edge
   The first window for the static gate levels (19.4 to 19.6 ns) sat on a
   LO edge and read 1.48 and 1.33 V. The window is now the middle of the
   flat part of LO period 37.

Tank injection of the wrong sign
   The noise bench first injected its test current into RFN, so the real
   part of the tank impedance came out negative and the estimate read
   0.3 dB low. The current now flows into RFP.

Loop bench wrote into the project folder
   ngspice writes its data files into its working folder, which for a
   command bench is the project's root. The script now enters the run
   folder before it starts ngspice.

Binned models and wide devices
   A plain ngspice run with the PDK's binned library picks the bin by the
   total width, so an l=0.15 device over 100 um has no model, and a 40
   finger device failed at -40 C. Sign-off uses the continuous models,
   which are not affected, so the binned library is used for nothing.

Parameter named ln
   A subcircuit parameter named ln clashes with ngspice's ln() and stops the
   run. No cell uses that name.

Views
-----

Symbol netlisted an empty subcircuit
   A first symbol of type subcircuit made xschem look for a schematic of the
   same name, find none, and write an empty ``.subckt upmix_iq ... .ends``
   into the user's netlist, which clashes with the real one that the user
   includes from spice/. Each symbol now also carries spice_primitive=true,
   so only the instance line is written, and tests/symbols.test checks that
   the netlist holds no .subckt.

xschem printed nothing with its output redirected
   Without ``-r`` xschem closes its standard output when that is not a
   terminal, and even ``--help`` printed nothing, so the test's log was
   empty. The test runs xschem with ``-r``.

LO divider
----------

Gate swing lost to the latches' wiring
   The first latches (0.5 mA tails, 900 ohm loads, clock pairs 8/0.15 and
   tracking and cross-coupled pairs 4/0.15) gave 0.63 V peak-to-peak at the
   quad gates on the schematic at tt, but only 0.25 V once the first drawing
   of upmix_lodiv was extracted (gates bench on the pair, tt). Its long
   crossing tracks put 32 to 35 fF on each latch output, and the buffers no
   longer switched fully. The same latches with 25 fF on each output in the
   schematic gave 0.487 V at ss_hot and 0.496 V at ff_cold, under the 0.5 V
   of the divider's swing row. A first try with 0.7 mA tails and 640 ohm
   loads on the same pairs stopped dividing at tt, ss_hot and ff_cold,
   because the cross-coupled pair's gain fell under one. The latches now run
   0.7 mA through 640 ohm with every pair 1.5 times as wide (clock pairs
   12/0.15, the others 6/0.15), and with 25 fF per output they give 0.632,
   0.715 and 0.551 V at tt, ss_hot and ff_cold for 0.7 mW more. The latch
   cluster was then drawn compact, and its outputs carry 24.6 to 24.9 fF in
   the extraction (lodiv bench: 0.566 V at ff_cold in the CI run named in
   the README).

Quadrature row with no figure under the planted slip
   With the slave latch clocked from the master's phase, the extracted
   divider stopped dividing and its Q gates never crossed in the window.
   quadrature::phases then stopped with an error, the bench printed no
   figure, and sign-off did not count the fault as caught, because a row
   with no value has not gone from pass to fail. Outputs that do not both
   cross now read as an error of 360 degrees, more than any two crossings
   can give, and the row fails on them (tests/quadrature.test holds both
   cases).

Tank bench on a stand-in core
   The first tank bench of the pair on its divider held the quads in one LO
   state through a copy of the drawn I/Q core's extraction, included ahead
   of the pair so that ngspice kept that definition. The parent cell hides
   upmix_iqcore from sign-off, so the bench depended on the order of
   definitions, and on the schematic I/Q core it read 2069 MHz instead of
   1976 MHz. The bench was dropped. The parent's extraction adds 0.2 fF to
   RFP and 0.4 fF to RFN over upmix_iqcore's, so upmix_iqtank keeps its
   tuning, and the flatness row judges the band at every corner.

A free-running divider counted as dividing
   In the first sensitivity search a drive counted as dividing when the
   LO2 and I crossings came out 2 to 1 over the window. Near the edge of
   the locking range the latch loop runs on its own close to half the LO2
   frequency and gives nearly the same count, and a point that passed with
   24 LO2 periods of settling slipped out of lock later. The search now
   settles 96 periods, counts 32, and also needs every I crossing to stay
   within 0.1 LO2 period of one place in the LO2 period.
