Design review
=============

The plan was reviewed before design work from the specification and the
plan alone, and a second time later from the same two documents. The first
cut was then reviewed as built, with runs at crossings of the
specification's ranges, and the plan for the drawn core and the model was
reviewed once more (rows 13 to 20). The drawn and modelled design was then
reviewed as built, with runs at crossings and mismatch seeds that CI does
not make, and so was the plan for the work beyond the specification (rows
21 to 28). The next landed design, the plan for the I/Q pair and a new
user's first run were reviewed in the same way (rows 29 to 37). The plan
for the LO divider and the integration views, and the fourth landed design
as built, were reviewed last (rows 38 to 43). Rows 38, 39 and 41 belong to
the LO divider, which is now built. Each finding below was worked through a concrete case. The
figures in the last column come from the netlists named beside them, run
with ``signoff sim`` or in the sign-off run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - Self-biased IF inverters of nfet_01v8 and pfet_01v8 starve at
       ss_cold, where the two thresholds add up to nearly the 1.62 V supply.
       Rin rises far above 50 ohm, S11 and the IF gain collapse.
     - serious
     - Low-threshold inverters (nfet_01v8_lvt, pfet_01v8_lvt) whose PMOS
       sources share one head source mirrored from IREF, so the head source
       sets gm rather than the supply and the thresholds.
     - ``signoff sim`` at ss_cold: s11 gives -34.76 dB (high mode) and
       -34.77 dB (low mode), conversion gives cg_high_db 17.07 dB and
       step_db 8.45 dB. The startup row at ss_cold gives 1018 ns.
   * - 2
     - The gain step was sized without body effect or the corners' skew, so
       R of 360 ohm gives 9.8 to 11.1 dB at the slow corners.
     - serious
     - R sized from (gm + gmb)·R/2 near 1.7, which gives 268 ohm in two
       halves. The simulated gmb is 14 to 16 percent of gm, less than the
       plan assumed, so the value came from simulation.
     - step_db at every corner from the sign-off run: 7.54 (tt), 8.45
       (ss_cold), 7.77 (ss_hot), 7.38 dB (ff_cold), and 7.18 to 7.88 dB over
       the 10 mismatch samples.
   * - 3
     - A step response read through the DC blocks decays, so it has no
       settled value and a ratio of peak over reading passes or fails for
       the wrong reason.
     - serious
     - The stability row reads the closed-loop peaking of the inverter
       outputs over the port voltage in an .ac from 70 MHz to 20 GHz.
     - stability bench, peaking_db 0 dB at every corner. Case 12 shows that
       this figure alone does not prove stability.
   * - 4
     - The coupling capacitors are open in .op, .ac and .noise, so the quad
       is balanced and the IF-to-RF gain is zero. A noise figure or a model
       fit read that way is infinite or zero.
     - serious
     - The noise bench reads the quad gate levels of upmix_lobias at a flat
       part of the LO from a transient of the whole mixer, then drives the
       quad gates of a second copy with those levels. The model's fits
       read the IF amplifier at its inverter outputs and hold the quad
       gates at the same kind of static levels (row 19).
     - noise bench: gate levels 1.773 V and 1.036 V at tt, nf_dsb_high_db
       13.36 dB (tt) to 14.05 dB (ff_cold). model bench: the IF amplifier
       reads a gain of -2.12 at its inverter outputs at tt, and the fitted
       model gives iip3_low and model_agreement at every corner in the
       sign-off run named in the README.
   * - 5
     - The tails fix the total current, so the signed current change is of
       order 0.01 percent with a random sign, and half the mismatch samples
       would fail a lone maximum.
     - serious
     - idd_change_pct is printed as a magnitude.
     - tests/tone.test gives change_pct unequal currents in both orders and
       expects the same positive magnitude.
   * - 6
     - A LO source that starts at a flat level charges the on-chip coupling
       off centre, so the gate difference never reverses while it decays.
     - moderate
     - Each LO source is a repeating PWL that starts at its mean. Every DFT
       window opens once the networks that the start disturbs have settled.
     - conversion, core and flatness benches. The IF tones rise over 100 ns,
       so the 1 nF DC block (100 ns) and the gate coupling (72 ns) are left
       uncharged, and the windows open at 200 ns (flatness) and 250 ns, once
       the LO's kick on the pair's gates has settled (the supply current
       settles with about 120 ns at tt in the mixer and 150 ns in the I/Q
       pair, on today's cells). The LO coupling has 5.3 ns at most.
       doc/transients.rst has the record.
   * - 7
     - A model with an ideal current output drops the quad drain
       capacitance and reads 0.3 to 0.7 dB low at 1950 MHz.
     - moderate
     - The model carries an output capacitance and conductance per side
       from an .ac of the quad drains at 1950 MHz, driven differentially
       with the quad gates at the flat-part levels in both LO states.
     - model bench: the extracted core gives 104 fF and 54 uS (high mode)
       or 35 uS (low mode) per side at tt. model_agreement holds the model
       within 0.25 to 0.54 dB of the transistors at the four corners.
   * - 8
     - Flatness tones at 50, 75 and 100 MHz land third-order products on
       every measured tone.
     - moderate
     - Tones at 50, 70 and 100 MHz on a 10 MHz grid with a 100 ns window.
     - flatness bench.
   * - 9
     - 22 mS from 0.8 mA needs a gm/ID that the inverter cannot reach, so
       the IF amplifier's current and the power were understated.
     - moderate
     - 1.0 mA each side, set by the head source, and the power carried at
       the real current.
     - conversion bench, power_mw 7.54 mW at tt.
   * - 10
     - With 6 nH the MIM is 45 percent of the tank, and at ss_hot the centre
       drops far enough to use most of the 1 dB flatness limit.
     - moderate
     - 7 nH, with the MIM at about 35 percent of the tank capacitance, tuned
       to the core's 83 fF per side. The tank will be retuned to the
       extracted RF-net capacitance once the core is drawn.
     - flatness bench: 0.07 dB (tt), 0.54 (ss_cold), 0.57 (ss_hot), 0.45 dB
       (ff_cold).
   * - 11
     - The startup row compares each node with the run's own end value, so
       a bias that never starts (for example a constant-gm reference with
       no starter) rests at its dead levels and passes.
     - serious
     - The startup bench first solves the operating point at full supply
       and holds every bias node and the supply current to those live
       values, so a dead circuit never settles and fails. A second row
       (startup_current) holds that operating-point current within 20
       percent of the 4.15 mA budget. The design has
       no constant-gm reference, and every current is mirrored from the
       external IREF, so it has no zero-current state.
     - startup bench: settle_ns from 526.5 (ff_cold) to 1018 ns (ss_cold),
       with the supply current held to 4.17 mA at tt.
   * - 12
     - The stability figure is a ratio of two voltages that both carry the
       closed-loop poles, so the poles cancel and the ratio stays a plain
       low-pass whatever the port loading. A ringing loop would still pass.
     - serious
     - The loop bench breaks the loop at the inverter inputs of a copy of
       the cell with its real loads, measures the loop gain by Tian's double
       injection for the differential and the common-mode loop, and holds
       the phase margin to at least 45 degrees (row loop_margin). The
       peaking over the source EMF behind 50 ohm, which keeps the port pole,
       is a row too (stability_emf, at most 1 dB).
     - loop bench: worst phase margin 125.9 degrees (ss_hot, common mode).
       stability_emf at most 0.002 dB. tests/loop.test checks the probe on
       a loop with a known answer.
   * - 13
     - The gain step had little margin where the pair is weak against a
       low resistor. At ff, 1.62 V, 85 C with low R and C it was 6.43 dB,
       and the crossing record found ss, 1.62 V, 85 C with low R and C lower
       still, at 6.23 dB nominal and 5.90 dB on the lowest of 10 seeds.
     - serious
     - The degeneration halves were widened to 6 um, which halves the
       step's spread over the seeds, and lengthened to 147 ohm each at tt
       for equal margin at both ends of the step. The point at ff, 1.62 V
       and 85 C is kept as the project row gain_step_crossing with 10
       seeds. ss with low R and C pairs a slow corner with low passives,
       which no locked corner does, so only the crossing record holds it.
     - gain_step_crossing; doc/crossings.rst, where with every block
       drawn and extracted (drawn column, 0d84b27) the seeds at ss, 1.62 V,
       85 C with low R and C give 6.40 to 6.58 dB for upmix and 6.45 to
       6.56 dB for the I/Q pair, and those at ff, 1.98 V, -40 C with high R
       and C 9.36 to 9.65 dB and 9.40 to 9.61 dB.
   * - 14
     - The conversion gain spread by 8.7 dB over the crossings, down to
       9.82 dB at ff, 1.62 V, 85 C with low R and C, because the IF
       amplifier's gm was fixed by IREF while its feedback resistor
       followed the poly corner.
     - serious
     - The head source is fed by a constant-gm reference built on copies
       of the feedback resistor, with a start-up device, so gm·Rf holds
       over the poly corners. The reference's nodes are held by the
       startup rows. Attempts and their figures are in doc/failures.rst.
     - function_corners on the extracted core; doc/crossings.rst. The
       worst crossing of cg_high (11.70 dB) is now 2.95 dB under tt
       (14.65 dB, sign-off run of 3f0ea62) rather than 4.7 dB.
   * - 15
     - The pair's sources sat at 0.185 V at the weak crossing, and the
       22-unit tails matched the master only while they stayed saturated
       (36.7 mV of margin at the worst crossing).
     - moderate
     - A device of one pair finger, gated from VBG, holds the master's
       drain where the pair puts SP and SN, so the tails are a plain 20
       units and follow the master at any Vds. The IREF copy that feeds
       the VBG replica is cascoded the same way, and the replica's
       resistor is 6.2 kohm, which lifts SP and SN by about 30 mV.
     - margins bench at every crossing (doc/crossings.rst): tails keep
       62 mV or more and the pair 103 mV or more.
   * - 16
     - The switch fault patched a schematic that is no longer simulated
       once the core is extracted.
     - serious
     - The patch ties the switch to VSS in layout/upmix_core.tcl and
       spice/upmix_core.spice alike, and its fault entry rebuilds the
       layout before the run.
     - the switch fault in signoff/upmix.toml, caught by idd_change on
       the extracted core.
   * - 17
     - Benches probe SP, SN, DP and DN inside the core, which an extracted
       netlist keeps only where they are labelled.
     - moderate
     - The layout script labels every port and SP, SN, DP and DN on metal
       in the core's top cell.
     - startup bench on the extracted core, which holds those four nets.
   * - 18
     - Scaling R moves both ends of the step by one factor, so it cannot
       give 0.8 dB at both.
     - moderate
     - R is centred for equal margin at both ends, judged on the seeds
       at the low end, and the wider halves narrow the spread over the
       seeds. The spread between the corners (about 2.8 dB) is left,
       because it comes from the poly corner and the pair's gm over
       temperature, and the tails must stay mirrors of IREF.
     - doc/crossings.rst: 0.40 dB to the minimum at the lowest seed of ss,
       1.62 V, 85 C with low R and C, and 0.35 dB to the maximum at the
       highest seed of ff, 1.98 V, -40 C with high R and C, both on upmix
       with every block drawn and extracted (drawn column, 0d84b27).
   * - 19
     - The model's fits would read a balanced quad. In .dc and .ac the LO
       coupling is open, so LOGP and LOGN sit at the same level, the pair's
       current splits evenly and the drains' conductance reads about 14
       times too high.
     - serious
     - Every fit holds LOGP and LOGN at the two static levels that a
       transient of the whole mixer reads at a flat part of the LO, in
       both states, and the model bench averages the two states. Only the
       quad's split sweeps LOGP - LOGN, about the mean of those levels.
     - model_agreement at every corner; the model bench prints the levels
       it used (1.769 V and 1.040 V at tt on the extracted core).
   * - 20
     - A fixed quad-loss factor of about 0.85 comes from no simulation and
       would put the model 1.4 to 1.75 dB low.
     - moderate
     - None is used. The model's tanh(vLO/vsw) carries the switching, with
       vsw fitted from the quad's current split (157 mV at tt).
     - model_agreement: the model's high-mode gain lies within 0.11 to
       0.34 dB of the transistors at the four corners (CI run named in the
       README).
   * - 21
     - The drawn core put 6.7 mV of LO (differential peak) on the tank at
       tt with no mismatch, against 0.05 mV for the schematic, because each
       RF track of the quad row ran beside one LO gate track (3.56 fF to
       it against 1.97 fF to the other).
     - serious
     - The quad row's tracks run DP, RFP, VSS, RFN, DN, so both RF tracks
       sit between the source tracks and see both gate tracks alike, and
       the conversion bench prints the LO at the output in each mode.
     - The extracted couplings, 1.66 fF from each LO net to each RF net,
       and 0.09 and 0.06 mV of LO at the output at tt (conversion bench,
       extracted core), are recorded in doc/failures.rst. The carrier
       leakage rows over the seeds hold the rest.
   * - 22
     - The datasheet had no low-mode flatness or noise figure at any
       corner and no low-mode IIP3 at tt or ff_cold.
     - moderate
     - The flatness bench runs both modes (MODE falls between the two
       windows), the noise bench estimates both modes, and the datasheet
       reads the figures that no row judges from each corner's bench log,
       naming the source of each.
     - the datasheet tables of the CI run named in doc/datasheet.rst
       (doc/datasheet_tables.rst);
       tests/datasheet.test for the reading of bench logs.
   * - 23
     - A clean-clone CI run took 133 CPU-minutes, which a 2-core machine
       would not finish well inside CI's 120 minutes, and each conversion
       run simulated 480 ns of settling for two 40 ns windows.
     - serious
     - The whole-circuit rows simulate the merged extraction (row 27), and
       the IF tones rise over 100 ns so that the windows open once the LO's
       kick on the pair's gates has settled. On today's cells every gain
       of both products stays within 0.0023 dB and idd_change within
       0.0037 points of the long form at tt and ff, 1.62 V, 85 C with low
       R and C. Two figures of the I/Q pair lie outside the record's own
       tolerances: its image rejection in windows that span a disturbance
       of the solver at 240 to 270 ns (at most about 0.03 dB at the 30 dB
       limit), and its low-mode LO at tt against the settled value (0.0316
       against 0.03 mV). Both are listed in doc/transients.rst and in
       signoff/pending.
     - doc/transients.rst; the CPU time of .ci/run, measured with ``time``
       and written in the README (15.7 CPU-minutes on a clean clone of
       2484ca7 with the core drawn, 17.9 on 9bdbb1a with every block
       drawn).
   * - 24
     - The model's IIP3 read 1.3 to 2.1 dB under the transistor two-tone
       at tt, ss_cold and ss_hot, and after the pair grew 1.5 to 2.5 dB.
     - moderate
     - The fits now take the coupling from the IF amplifier to the pair's
       gates (0.87 of the swing at tt in high mode), fit the amplifier
       against the port voltage that a linear input would give, use
       seventh-order odd fits, and the model's two-tone steps at 5 ps.
     - doc/linearity.rst (``make linearity``): the model within 0.43 dB
       of the transistors in both modes at tt, ss_cold and ss_hot, with
       every block extracted (3d5f31a).
   * - 25
     - Conversion gain spreads by about 2 dB over the ten seeds at tt while
       the step holds, which would limit the image rejection of an I/Q pair
       to about 26 dB from the gain error between the paths alone.
     - moderate
     - The feedback resistors, which set nearly all of the gain ratio
       between two paths, are sized for matching (row 31). The rest of the
       spread is common to both modes and, where the paths share the bias,
       to both paths.
     - iq_image_rejection_high_mismatch and
       iq_image_rejection_low_mismatch over the ten fixed seeds at tt, at
       least 30 dB (36.5 and 36.28 dB at worst in the CI run named in the
       README), and the 40-seed record in doc/datasheet.rst (``make
       iq-seeds``).
   * - 26
     - A carrier-leakage row without mismatch would pass a layout fix while
       the pair's offset, commutated to the LO frequency, put 6 to 34 mV on
       the output over the seeds.
     - serious
     - The carrier leakage rows hold the LO at the output over the ten
       fixed seeds at tt in each mode, at most 13 mV. The pair is four
       times the area (120 by 0.3 um a side), and its bias replicas and the
       degeneration followed.
     - carrier_leakage_high and carrier_leakage_low (at most 12.58 and
       6.97 mV over the ten seeds with every block extracted in the CI run
       named in the README); the attempts are in doc/failures.rst.
   * - 27
     - Extracted finger by finger, the IF amplifier and the bias would grow
       a conversion run from about 250 to 735 devices and 6.2 CPU-minutes.
     - serious
     - ``make layout`` merges each extracted device's parallel fingers into
       one device of the summed width and finger count, never with m, and
       the configurations hand that netlist to signoff by the cell's
       ``extracted`` key, which checks its match and capacitance.
     - tests/merge.test; the extraction check of every sign-off run; the
       CPU time of .ci/run in the README.
   * - 28
     - The cascodes of the tail master and of the VBG copy take their gates
       from VBG, which that copy feeds, and no start-up covered the loop.
       Seeds rested dead (VBG near 0.6 V, about 2.2 mA).
     - serious
     - XMS4, a small lvt device from VTAIL to VBG with its gate on VTAIL,
       carries into the VBG replica whatever part of IREF the master cannot
       take. Once live, VTAIL sits 0.3 to 0.4 V below VBG and XMS4 is off.
     - startup_mismatch and startup_current_mismatch over the ten seeds at
       tt; 40 seeds at tt and at ss, 1.62 V, 85 C with low R and C all
       live, recorded in doc/failures.rst.
   * - 29
     - Interdigitating the IF amplifier's head source with the bias's head
       units would put devices of one cell into the other's layout, and
       each cell has its own LVS.
     - moderate
     - Each cell is matched within itself. The head source's 264 fingers
       stand in upmix_ifamp alone, and the bias's head units, mirror masters
       and resistor string in upmix_bias alone. The I/Q core places the
       drawn core twice, mirrored about its centre line, and draws only the
       tracks that join them.
     - LVS of every drawn cell in signoff/core.toml, signoff/ifamp.toml,
       signoff/bias.toml, signoff/lobias.toml and signoff/iqcore.toml (CI
       run named in the README).
   * - 30
     - An I/Q pair with I leading Q at both the IF and the LO, added in the
       tank, sends out the image: cos·cos + sin·sin = cos((wLO - wIF)·t),
       -57 dB of image rejection on the first-cut cells.
     - serious
     - With the LO's I leading its Q, the IF's Q leads its I, and the
       bench prints both sidebands (bench/iq_conversion.spice,
       scripts/iq.tcl).
     - iq_image_rejection_high and iq_image_rejection_low at every corner
       and iq_image_rejection_band at tt; the planted Q-path LO swap
       (tests/faults/iq_lo_swap.patch) fails iq_image_rejection_band in the
       CI run named in the README.
   * - 31
     - The IF amplifier's feedback resistors set an I/Q pair's image
       rejection: a trial pair of the cells of 4f775fc gave 78 dB with no
       mismatch but 25.1 dB on fixed seed 10, all from the gain ratio of
       the two paths, and nearly all of that from XRFP and XRFN (w=2
       l=6.2, 3.4 percent each).
     - serious
     - XRFP, XRFN and the fourteen copies in upmix_bias are res_generic_po
       w=5.3 l=16.7 (88.5 um², 1.3 percent each, 153.1 ohm at tt). The
       copies keep the feedback resistor's width and unit, so the
       constant-gm tracking holds.
     - doc/failures.rst ("Feedback resistors set the gain spread over
       seeds"): cg_high over 40 seeds at tt, sigma 0.467 dB before and
       0.365 dB after, and every row of signoff/upmix.toml on the resized
       resistors in the CI run named in the README. For the I/Q pair
       itself, iq_image_rejection_high_mismatch and
       iq_image_rejection_low_mismatch over the ten seeds (36.5 and 36.28
       dB at worst in the same CI run).
   * - 32
     - Ten seeds under-sample the carrier leakage: over 40 seeds of 4f775fc
       seed 23 gave 15.62 mV at tt against the 13 mV row, with 13 mV near
       2.5 sigma.
     - moderate
     - The row stays on the ten fixed seeds, and the 40-seed tail is
       recorded. A trim of the pair's offset would remove the tail and has
       not been built.
     - doc/failures.rst ("Carrier leakage from the pair's offset"): 40
       seeds at tt on af46d34 with every block extracted give at most
       12.58 mV in high mode and 8.08 mV in low mode. For the I/Q pair,
       relative to its wanted sideband, the 40-seed record in
       doc/datasheet.rst (``make iq-seeds``).
   * - 33
     - An I/Q carrier-leakage row that names no mode judges only one, or
       holds low mode to a limit set for high, where low mode is 4.6 dB
       worse against its own sideband.
     - moderate
     - One row per mode, each against its own sideband at -20 dBm on each
       IF port, -25 dBc in high mode and -20 dBc in low mode.
     - iq_carrier_leakage_high (at most -25 dBc) and iq_carrier_leakage_low
       (at most -20 dBc) over the ten fixed seeds at tt in the CI run named
       in the README, and the 40-seed record in doc/datasheet.rst.
   * - 34
     - Sized for a 1/sqrt(w) law, the feedback resistors would have grown
       to about w=14 l=44 and the string in the bias to 2.4 times the
       core, and resized after the drawing, the blocks would be drawn
       twice.
     - moderate
     - Sized from the kit's body law, 0.12/sqrt(w·l), and resized before
       the IF amplifier and the bias were drawn.
     - the same as row 31. spice/upmix_ifamp.spice and spice/upmix_bias.spice
       carry w=5.3 l=16.7, and the drawn cells pass LVS against them. The
       I/Q pair's image-rejection rows over the ten seeds run on those
       drawn cells.
   * - 35
     - The I/Q pair's one bias starts two IF amplifier heads and four
       tails through the start-up devices sized for one, and no row showed
       it.
     - moderate
     - Start-up time and current rows on the I/Q top at every corner and
       over the ten seeds, with a window around the pair's own current.
     - iq_startup and iq_startup_current at every corner and
       iq_startup_mismatch and iq_startup_current_mismatch over the ten
       fixed seeds at tt (at most 2000 ns, 6.7 to 10.1 mA around the pair's
       8.4 mA), in the CI run named in the README.
   * - 36
     - A CPU budget of 100 minutes with the I/Q pair broke the
       specification's aim of 30 minutes on 2 cores.
     - moderate
     - At most 60 CPU-minutes for everything, I/Q pair included, and at
       most 30 for the single mixer with every block drawn.
     - ``time bash .ci/run`` on a clean clone with the I/Q pair, written in
       the README. The planted LO swap is aimed at iq_image_rejection_band,
       a row at tt alone.
   * - 37
     - ``make sim`` on a fresh clone with an empty HOME stopped at once,
       because the merged extraction and the compiled model that
       signoff/upmix.toml names were not built.
     - moderate
     - ``make sim`` builds the layouts, their merged extractions and the
       model first.
     - ``make sim`` on a fresh clone with an empty HOME, its output and
       time in the README.
   * - 38
     - upmix_iq's start-up bench holds every listed node, the LO gates
       among them, within 2 percent of its operating point with the LO
       still. A CML divide-by-two with a still, balanced clock either
       latches or runs at its own frequency, so the row would fail on a
       working divider.
     - serious
     - The start-up bench of the pair on its divider holds the bias nodes
       alone. A separate division bench ramps the supply and IREF with LO2
       running and counts and orders the I and Q zero crossings in a window
       ending 2 us after the ramp, also with LO2 starting 1 us late, at the
       four corners.
     - Rows iqdiv_startup, iqdiv_startup_current and their mismatch rows
       of signoff/upmix_iqdiv.toml (bench/iqdiv_startup.spice holds VTAIL,
       VBG, VPB, the bias's inner nodes and both IF amplifiers' heads, with
       LO2 still) at every corner and over the ten seeds, and the division
       rows iqdiv_division_ratio, iqdiv_division_order and their late
       forms (bench/iqdiv_division.spice and iqdiv_division_late.spice,
       count windows of 40 I periods that open as the 1 us ramp ends and
       20 ns after a late LO2 starts) at the four corners, in the CI run
       named in the README.
   * - 39
     - Each divider buffer drives about 0.2 pF through about 360 ohm,
       0.17 degree per fF at 1900 MHz. With the divider at one end of the
       147 um I/Q core the I and Q routes differ by about 15 fF, 2.5
       degrees, while a row on the divider alone reads no error, because
       cells joined in a schematic top get symmetric wire estimates.
     - serious
     - The divider and the I/Q core are drawn in one parent cell,
       upmix_iqdivcore, with the divider on the centre line, the I and Q
       buffers mirrored and the four LO routes inside it. Sign-off lists
       the parent, and the quadrature row runs on its extraction.
     - Row iqdivcore_quadrature of signoff/iqdivcore.toml on the
       parent's extraction at every corner, and every row of
       signoff/upmix_iqdiv.toml, which lists upmix_iqdivcore and simulates
       its merged extraction, in the CI run named in the README. The
       extraction of d7aba89 gives each of the four LO nets 44.22 to
       44.29 fF in all, the I and Q nets within 0.002 fF of each other.
       The planted slip of tests/faults/lodiv_clock_slip.patch (the slave
       latch clocked from the master's phase, in the layout script and
       schematic) stops the division and fails the row.
   * - 40
     - Magic's ``lef write`` makes a PIN only from a label declared a
       port, and the layout scripts wrote plain labels, so every LEF would
       have held no pins. Declaring every label a port would have made the
       probed inner nets (SP, DP, OUTP, TAP and the rest) pins that the
       schematic lacks.
     - serious
     - Each layout script declares exactly the ports of its cell's .subckt
       line, in that order, with VDD and VSS as supplies (class inout, use
       power and ground). Inner nets stay plain labels. ``make layout``
       writes build/lef/CELL.lef, and every configuration of kind analog
       names it.
     - Sign-off's lef check in signoff/core.toml, ifamp.toml, bias.toml,
       lobias.toml and iqcore.toml, and in lodiv.toml and iqdivcore.toml
       for the divider and its parent, in the CI run named in the README.
       The extraction match (``signoff extract``) gave the same netlists as
       before the change, and a KLayout XOR of every layer of every drawn
       cell against the layouts of 98fc3b2 found no difference.
   * - 41
     - Master and slave latches toggle on opposite LO2 edges, so a duty
       error d of the LO2 port becomes 180·d degrees of quadrature error (1
       percent is 1.8 degrees), and the benches drive exactly 50 percent.
     - moderate
     - The LO2 port asks for 50 ± 0.5 percent duty, at most 0.9 degree,
       counted in the quadrature budget. The datasheet gives the rejection
       with LO2 at 49 and 51 percent.
     - doc/iqdiv_duty.rst (``make iqdiv-duty`` at tt on d7aba89, every
       transistor block extracted): 41.6 and 41.5 dB of rejection in high
       and low mode at 49 percent, 45.3 dB at 51 percent and 56.7 dB at 50
       percent. The lag moves by 0.76 degree for 1 percent, 0.42 times
       180·d, and the datasheet gives these figures.
   * - 42
     - An xschem symbol netlists its pins in its own order, and a symbol of
       upmix_iq with LOIP and LOQP (or IFIP and IFQP) swapped would send
       out the image with nothing to see it.
     - moderate
     - xschem/upmix.sym and xschem/upmix_iq.sym carry their pins in the
       .subckt's order. A test netlists a wrapper schematic of each with
       xschem in batch and compares the instance line with the .subckt's
       port order.
     - tests/symbols.test in CI, which also netlists a copy of the I/Q
       symbol with LOIP and LOQP swapped and expects the comparison to
       report it.
   * - 43
     - With every block drawn the gain step is lowest at ss, 1.62 V, 85 C
       with low R and C (6.50 dB for upmix and 6.49 dB for the I/Q pair,
       0.5 dB from the limit). The crossing and transient records were
       still on the earlier cells and held upmix alone, and the project's
       crossing row sits at ff with low R and C, since a row cannot flip a
       locked corner's R and C.
     - moderate
     - The crossing and transient records were run again on today's
       cells, for both products, with that crossing over its ten seeds.
       The README and the datasheet state where the step is lowest and by
       how much.
     - doc/crossings.rst, drawn column (``make crossings`` at 0d84b27,
       both products, every transistor block extracted, ten seeds at both
       ends of the step): lowest 6.40 dB on seed 8 of upmix at ss, 1.62 V,
       85 C with low R and C (6.50 dB nominal, the pair 6.49 dB nominal
       and 6.45 dB at worst), highest 9.65 dB on seed 5 of upmix at ff,
       1.98 V, -40 C with high R and C. doc/transients.rst holds the
       transient check on the same cells.
