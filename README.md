# upmix

This repository holds three products in SKY130 at 1.8 V, all transistor-level IP with every transistor block drawn:

- **upmix**, the transmit up-conversion mixer of a 2 GHz transceiver: a 50 to 100 MHz differential IF in, 1950 to 2000 MHz out to the PA driver, two gain modes about 8 dB apart.
- **upmix_iq**, the transmit I/Q pair built from upmix's drawn cells: two mixer paths in quadrature, added in one tank, that send out the upper sideband (LO + IF) and reject the image (LO - IF).
- **upmix_iqdiv**, the same I/Q pair on one LO port at 3800 MHz: an on-chip divide-by-two makes the four LO phases, drawn with the I/Q core in one cell.

Each product's table of results below comes from the CI run named under Results, and only a last line of SIGNOFF PASS from `signoff run` is signed off.

## The mixer: upmix

upmix takes a 50 to 100 MHz differential IF and delivers 1950 to 2000 MHz to the PA driver. Two gain modes about 8 dB apart are set by a switch across the source degeneration of a split-tail NMOS pair. The switch sees no DC voltage between its terminals, so the bias is the same in both modes.

```
          IFP/IFN                 GP/GN                                        RFP/RFN
 100 ohm ──► upmix_ifamp* ──MIM──┬──► upmix_core*: split-tail pair ──► quad ──► upmix_tank ──► PA driver
 AC coupled       ▲              │            ▲         ▲              ▲                   0.5 pF per side
                 VPB            VBG         MODE      VTAIL        LOGP/LOGN
                        upmix_bias* ◄── IREF 50 uA                upmix_lobias* ◄── LOP/LON, 50 ohm per side

 * drawn and extracted; upmix_tank stays schematic
```

The IF amplifier is a pair of low-threshold CMOS inverters with resistive feedback, matched to 100 ohm differential. Both inverters draw their 2 mA from one PMOS head source. We feed that head from a constant-gm reference in upmix_bias, a beta multiplier whose resistor is a string of copies of the feedback resistor, so the inverters' gm follows 1/Rf over the poly corners and the amplifier's gain holds. The inverter outputs are AC coupled to the gates of the pair (M1, M2 in upmix_core). Each pair device has its own 1 mA tail, a 20-unit mirror of IREF whose master is held at the tails' drain voltage, and a 264 ohm res_generic_po in two 132 ohm halves links the two sources. The pair is 120 um by 0.3 um a side, four times the area of the 60 by 0.15 um pair it replaced, because the quad commutates the pair's offset current straight to the LO frequency and the LO at the output falls with the offset. The 1.8 pF coupling capacitors then pass 0.87 of the inverters' swing to the larger gates at tt. In high mode an nfet_01v8 switch shorts that resistor. Gain control by switched source degeneration of an inverter transconductor is described in J.-J. Wang et al., "Low power up-conversion mixer with gain control function", AEÜ International Journal of Electronics and Communications, 2016, Section 2. Here the inverters form a separate matched IF amplifier, and the switched degeneration sits in the split-tail pair. The quad (M5 to M8) is driven by a 1900 MHz LO through on-chip coupling with its gates biased at 7/9 of VDD, and the load is a 7 nH parallel tank with a loaded Q near 5, centred at 1975 MHz.


Results of the whole mixer, from signoff/upmix.toml in the CI run named under Results. signoff labels these rows "met on the schematic" although the run's netlists of the four drawn cells are their merged extractions, which signoff/pending lists as a fault of the tool; the source column names the netlist that each figure really came from. The start-up rows are read with a 1 nF off-chip DC block on each IF pin, and their time includes the IF pins. At power-up the IF amplifier charges those blocks, so larger blocks lengthen start-up in proportion.

<!-- written by scripts/results_table.tcl -->
Netlists of this run (extracted from the layout: upmix_bias, upmix_core, upmix_ifamp, upmix_lobias; schematic: upmix_tank).

| row | limit | tt | ss_cold | ss_hot | ff_cold | source | status |
|---|---|---|---|---|---|---|---|
| cg_high | at least 5 dB | 14.95 | 16.48 | 14.01 | 15.27 | extracted layout | met |
| gain_step | at least 6, at most 10 dB | 7.897 | 8.861 | 7.909 | 7.889 | extracted layout | met |
| gain_step_mismatch | at least 6, at most 10 dB | 7.779 to 8.003 (10 runs) | - | - | - | extracted layout | met |
| idd_change | at most 2 % | 0.00499 | 0.00737 | 0.00544 | 0.00491 | extracted layout | met |
| idd_change_mismatch | at most 2 % | 0.0044 to 0.0057 (10 runs) | - | - | - | extracted layout | met |
| power | at most 12 mW | 7.82 | - | - | - | extracted layout | met |
| s11_high | at most -10 dB | -43.02 | -32.55 | -20.79 | -20.13 | extracted layout | met |
| s11_low | at most -10 dB | -43.96 | -32.86 | -20.81 | -20.14 | extracted layout | met |
| flatness | at most 1 dB | 0.102 | 0.5849 | 0.6174 | 0.3486 | extracted layout | met |
| iip3_low | at least -5 dBm | - | 0.2626 | 2.011 | - | model | met |
| iip3_high | at least -8 dBm | -5.079 | -6.719 | -4.574 | -5.819 | model | stretch, met |
| nf_high | at most 15 dB | 12.36 | 10.58 | 12.85 | 11.9 | extracted layout | stretch, met |
| function_typical | at least 5 dB | 14.95 | - | - | - | extracted layout | met |
| function_corners | at least 5 dB | 13.36 to 16.84 (4 runs) | - | 14.01 to 17.62 (4 runs) | 11.71 to 15.27 (4 runs) | extracted layout | met |
| stability | at most 1 dB | 0 | 0 | 0 | 0 | extracted layout | met |
| startup | at most 2000 ns | 599.5 | 984.5 | 778.5 | 479.5 | extracted layout | met |
| model_agreement | at most 1 dB | 0.1667 | 0.3338 | 0.2938 | 0.1322 | model | met |
| stability_emf | at most 1 dB | 0.0002541 | 9.399e-06 | 0 | 0.0009043 | extracted layout | met |
| startup_current | at least 3.3, at most 5.0 mA | 4.341 | 3.667 | 4.066 | 4.518 | extracted layout | met |
| loop_margin | at least 45 deg | 132.5 | 128.5 | 124 | 142.3 | extracted layout | met |
| gain_step_crossing | at least 6, at most 10 dB | - | - | - | 6.726 to 6.926 (10 runs) | extracted layout | met |
| carrier_leakage_high | at most 13 mV | 0.8479 to 12.58 (10 runs) | - | - | - | extracted layout | met |
| carrier_leakage_low | at most 13 mV | 0.3225 to 6.973 (10 runs) | - | - | - | extracted layout | met |
| startup_mismatch | at most 2000 ns | 575.5 to 674.5 (10 runs) | - | - | - | extracted layout | met |
| startup_current_mismatch | at least 3.3, at most 5.0 mA | 4.043 to 4.566 (10 runs) | - | - | - | extracted layout | met |
<!-- end of the written table -->

## The transmit I/Q pair: upmix_iq

upmix_iq (spice/upmix_iq.spice) connects one upmix_bias, two upmix_ifamp, two upmix_lobias, one drawn upmix_iqcore and a retuned tank, upmix_iqtank. The one bias feeds both paths: its VPB the two IF amplifiers' head sources and its VTAIL the four tails. upmix_iqcore holds the drawn core twice, the Q path's a mirror image of the I path's about the cell's centre line, where the two cores' RF tracks join, so each core sees the same wire to the tank. The tank is upmix's 7 nH tank with the MIM retuned for the two quads (w=l=7.0, about 99 fF): centre 1976 MHz and loaded Q 4.89 at tt. The sideband convention is the architecture's: the LO's I leads its Q by a quarter period and the IF's Q leads its I by 90 degrees, so the tank adds the two paths' LO + IF in phase and their LO - IF in opposition. With I leading Q at both ports the pair would send out the image. The datasheet's I/Q sections give the ports, the convention, every row at every corner, the image rejection against LO quadrature error and IF frequency, and the rejection and carrier leakage over 40 seeds.

```
 IFIP/IFIN ──► upmix_ifamp* ──GIP/GIN──►┌──────────────────────────┐
                                        │ upmix_iqcore*            │ RFP/RFN,
 IFQP/IFQN ──► upmix_ifamp* ──GQP/GQN──►│  upmix_core, I path      ├─ joined on ─► upmix_iqtank ──► PA driver
 (Q leads I)       ▲      ▲             │  upmix_core, Q path,     │  the centre    7 nH, 99 fF     0.5 pF per side
                  VPB    VBG            │  its mirror image        │  line
                   │      │             └──────────────────────────┘
 IREF 50 uA ──► upmix_bias* (one)          ▲ MODE  ▲ VTAIL   ▲ LOGIP/LOGIN   ▲ LOGQP/LOGQN
                    └──── VTAIL ───────────────────┘         upmix_lobias*   upmix_lobias*
                                                             ◄── LOIP/LOIN   ◄── LOQP/LOQN (I leads Q)

 * drawn and extracted; upmix_iqtank stays schematic
```

Results of the I/Q pair, from signoff/upmix_iq.toml in the same CI run, with the same corners. These rows are the project's own, beyond the specification: single-sideband gain at 50 MHz on each IF port, image rejection (wanted LO + IF over the image LO - IF) in both modes at every corner and over the ten fixed seeds at tt, carrier leakage against each mode's own wanted sideband referred to -20 dBm on each IF port, and start-up with the one bias driving two heads and four tails, read with the mixer's 1 nF IF DC blocks on all four IF pins. The same tool row of signoff/pending applies to their label.

<!-- written by scripts/results_table.tcl -->
Netlists of this run (extracted from the layout: upmix_bias, upmix_ifamp, upmix_iqcore, upmix_lobias; schematic: upmix_iqtank).

| row | limit | tt | ss_cold | ss_hot | ff_cold | source | status |
|---|---|---|---|---|---|---|---|
| iq_ssb_gain_high | at least 5 dB | 20.36 | 21.99 | 19.53 | 20.78 | extracted layout | met |
| iq_gain_step | at least 6, at most 10 dB | 7.872 | 8.839 | 7.902 | 7.843 | extracted layout | met |
| iq_idd_change | at most 2 % | 0.0077 | 0.0093 | 0.0084 | 0.007 | extracted layout | met |
| iq_power | at most 16 mW | 15.2 | - | - | - | extracted layout | met |
| iq_image_rejection_high | at least 30 dB | 78.29 | 82.09 | 77.13 | 81.69 | extracted layout | met |
| iq_image_rejection_low | at least 30 dB | 81.77 | 81.65 | 82.64 | 80.39 | extracted layout | met |
| iq_image_rejection_band | at least 30 dB | 76.99 | - | - | - | extracted layout | met |
| iq_image_rejection_high_mismatch | at least 30 dB | 36.5 to 54.82 (10 runs) | - | - | - | extracted layout | met |
| iq_image_rejection_low_mismatch | at least 30 dB | 36.28 to 49.18 (10 runs) | - | - | - | extracted layout | met |
| iq_carrier_leakage_high | at most -25 dBc | -45.84 to -29.42 (10 runs) | - | - | - | extracted layout | met |
| iq_carrier_leakage_low | at most -20 dBc | -54.86 to -28.84 (10 runs) | - | - | - | extracted layout | met |
| iq_flatness | at most 1 dB | 0.0642 | 0.3656 | 0.3905 | 0.3083 | extracted layout | stretch, met |
| iq_tank_centre | at least 1950, at most 2000 MHz | 1976 | - | - | - | extracted layout | stretch, met |
| iq_s11_i | at most -10 dB | -43.02 | -32.55 | -20.78 | -20.13 | extracted layout | met |
| iq_s11_q | at most -10 dB | -43.02 | -32.55 | -20.78 | -20.13 | extracted layout | met |
| iq_startup | at most 2000 ns | 607.5 | 1010 | 794.5 | 481.5 | extracted layout | met |
| iq_startup_current | at least 6.7, at most 10.1 mA | 8.437 | 7.123 | 7.9 | 8.779 | extracted layout | met |
| iq_startup_mismatch | at most 2000 ns | 587.5 to 647.5 (10 runs) | - | - | - | extracted layout | met |
| iq_startup_current_mismatch | at least 6.7, at most 10.1 mA | 8.139 to 8.876 (10 runs) | - | - | - | extracted layout | met |
<!-- end of the written table -->

## The I/Q pair on one LO port: upmix_iqdiv

upmix_iq needs four LO phases from outside, and its image rejection is only as good as their quadrature (41 dB at 1 degree of error). A transceiver's synthesizer delivers one LO, so upmix_iqdiv (spice/upmix_iqdiv.spice) takes LO2 at twice the LO frequency and divides it by two on chip. The divider, upmix_lodiv, is a pair of CML D-latches in a loop, the slave's output crossed back to the master's input. The master tracks while LO2P is high and the slave while LO2N is high, so the slave's output follows the master's half an LO2 period later, a quarter of the 1900 MHz LO period. The master drives the I quad and the slave the Q quad through one CML buffer each, so the LO's I leads its Q whatever state the loop starts in, and the sideband convention is upmix_iq's. The divider and the drawn I/Q core are drawn together in one cell, upmix_iqdivcore, with the divider on the I/Q core's centre line, its I half the mirror image of its Q half, and the four LO routes drawn inside that cell. Sign-off lists the parent, so every row of the pair runs with the real routes extracted. One upmix_bias feeds the two IF amplifiers, the four core tails and the divider's four tails, and the tank is upmix_iqtank unchanged (the parent's extraction adds 0.2 and 0.4 fF to RFP and RFN over upmix_iqcore's). upmix_iq stays as it is, for a user who brings four LO phases.

```
 IFIP/IFIN ──► upmix_ifamp* ──GIP/GIN──►┌─────────────────────────────────────────────┐
                                        │ upmix_iqdivcore*                            │ RFP/RFN
 IFQP/IFQN ──► upmix_ifamp* ──GQP/GQN──►│  upmix_iqcore: I core | Q core, mirrored    ├──► upmix_iqtank ──► PA driver
 (Q leads I)       ▲      ▲             │      ▲ LOGIP/LOGIN     ▲ LOGQP/LOGQN        │     7 nH, 99 fF     0.5 pF per side
                  VPB    VBG            │  upmix_lodiv: master ⇄ slave, two buffers   │
                   │      │             └─────────────────────────────────────────────┘
 IREF 50 uA ──► upmix_bias* (one) ── VTAIL ──► core tails, divider tails  ▲ MODE    ▲ LO2P/LO2N, 3800 MHz, 50 ohm per side

 * drawn and extracted; upmix_iqtank stays schematic
```

The divider's cell:

| device | size | why |
|---|---|---|
| LO2 coupling | MIM 16 by 16 um per side, 7 kohm to a clock common mode at 0.7 of VDD | 94 percent of LO2 reaches the clock pairs, which leave the latch tails 0.16 V at ss, 1.62 V |
| latch tails | 14 units of the core's tail (0.7 mA each), gates on VTAIL through 20 kohm | the current follows IREF, and the resistor keeps the tails' 7.6 GHz ripple off VTAIL |
| latch pairs | clock 12/0.15, tracking and cross-coupled 6/0.15, loads 640 ohm | 0.45 V of latch swing that still settles with 25 fF of wiring on each output |
| buffers | pair 24/0.15, tail of 32 units (1.6 mA), loads 340 ohm | fully switched, so the quad gates' high level is VDD and their swing 0.53 to 0.75 V over the corners |

The gates' mean, VDD less half the swing, stays at or above 7/9 of VDD (upmix_lobias's tap), so the pair's drains sit higher at the LO crossing than with upmix_lobias: bench/iqdiv_margins.spice (schematic, operating point with LO2 idle) gives the pair's saturation margin at the crossing as 68 and 6 mV at ss_cold and ss_hot (run of d7aba89, every cell schematic), where upmix's margins bench on the same schematic cells gives 28 and -7 mV.

Results of the pair on its divider, from signoff/upmix_iqdiv.toml in the same CI run, with the same corners. The rows are upmix_iq's, with power held at 25 mW at tt and the divider's own rows: the single-sideband gain and image rejection with LO2 6 dB under nominal at every corner, and division after start-up. The start-up rows hold the bias nodes alone with LO2 still, because a latch loop with a still clock latches or runs at its own frequency and never settles. Their time therefore leaves out the IF pins, which charge through their DC blocks as the mixer's do. Division is judged by bench/iqdiv_division.spice, which ramps the supply and IREF over 1 us with LO2 running and counts 40 I periods at the quad gates as the ramp ends: the LO2 cycles per I cycle must be exactly 2 and I must lead Q. bench/iqdiv_division_late.spice starts LO2 1 us late and counts from 20 ns after it starts. The same tool row of signoff/pending applies to the label of these rows.

<!-- written by scripts/results_table.tcl -->
Netlists of this run (extracted from the layout: upmix_bias, upmix_ifamp, upmix_iqdivcore; schematic: upmix_iqtank).

| row | limit | tt | ss_cold | ss_hot | ff_cold | source | status |
|---|---|---|---|---|---|---|---|
| iqdiv_ssb_gain_high | at least 5 dB | 19.88 | 21.78 | 18.82 | 20.26 | extracted layout | met |
| iqdiv_gain_step | at least 6, at most 10 dB | 7.899 | 8.753 | 7.568 | 7.875 | extracted layout | met |
| iqdiv_idd_change | at most 2 % | 0.0659 | 0.1125 | 0.0556 | 0.0679 | extracted layout | met |
| iqdiv_power | at most 25 mW | 23.94 | - | - | - | extracted layout | met |
| iqdiv_image_rejection_high | at least 30 dB | 56.67 | 58.62 | 66.25 | 53.68 | extracted layout | met |
| iqdiv_image_rejection_low | at least 30 dB | 56.28 | 58.37 | 65.8 | 53.34 | extracted layout | met |
| iqdiv_image_rejection_high_mismatch | at least 30 dB | 35.49 to 48.59 (10 runs) | - | - | - | extracted layout | met |
| iqdiv_image_rejection_low_mismatch | at least 30 dB | 37.33 to 48.74 (10 runs) | - | - | - | extracted layout | met |
| iqdiv_carrier_leakage_high | at most -25 dBc | -39.56 to -31.84 (10 runs) | - | - | - | extracted layout | met |
| iqdiv_carrier_leakage_low | at most -20 dBc | -65.95 to -29.56 (10 runs) | - | - | - | extracted layout | met |
| iqdiv_lowdrive_ssb_gain_high | at least 5 dB | 19.83 | 21.76 | 18.73 | 20.25 | extracted layout | met |
| iqdiv_lowdrive_image_rejection_high | at least 30 dB | 67.34 | 66.66 | 79.59 | 66.46 | extracted layout | met |
| iqdiv_lowdrive_image_rejection_low | at least 30 dB | 66.45 | 66.33 | 78.98 | 65.24 | extracted layout | met |
| iqdiv_s11_i | at most -10 dB | -43.04 | -32.6 | -20.79 | -20.13 | extracted layout | met |
| iqdiv_s11_q | at most -10 dB | -43.04 | -32.6 | -20.79 | -20.13 | extracted layout | met |
| iqdiv_startup | at most 2000 ns | 568.5 | 1015 | 774.5 | 431.5 | extracted layout | met |
| iqdiv_startup_current | at least 10.6, at most 15.9 mA | 13.24 | 11.75 | 12.49 | 13.76 | extracted layout | met |
| iqdiv_startup_mismatch | at most 2000 ns | 529.5 to 612.5 (10 runs) | - | - | - | extracted layout | met |
| iqdiv_startup_current_mismatch | at least 10.6, at most 15.9 mA | 12.89 to 13.92 (10 runs) | - | - | - | extracted layout | met |
| iqdiv_division_ratio | at least 1.99, at most 2.01 ratio | 2 | 2 | 2 | 2 | extracted layout | met |
| iqdiv_division_order | at least 1 flag | 1 | 1 | 1 | 1 | extracted layout | met |
| iqdiv_division_late_ratio | at least 1.99, at most 2.01 ratio | 2 | 2 | 2 | 2 | extracted layout | met |
| iqdiv_division_late_order | at least 1 flag | 1 | 1 | 1 | 1 | extracted layout | met |
| iqdiv_flatness | at most 1 dB | 0.0641 | 0.3548 | 0.3709 | 0.2851 | extracted layout | stretch, met |
<!-- end of the written table -->

## Layout

Every transistor block is drawn: upmix_core, upmix_ifamp, upmix_bias, upmix_lobias, the I/Q pair's upmix_iqcore, the divider upmix_lodiv and its parent upmix_iqdivcore each have one Magic script under layout/ that places the kit's device generators (upmix_iqcore places the drawn core twice, upmix_iqdivcore the drawn I/Q core and the drawn divider once each) and draws straight wires between them. The small drawing helpers (rectangle, via, track, placing a generated cell, writing the GDS) are kept once in layout/draw.tcl, which every script sources. Each cell is matched within itself, because each has its own LVS, and no device array spans two cells. `make layout` writes build/layout/CELL.gds and build/lef/CELL.lef for every script, which are never committed, and the pictures below are drawn from them by scripts/layout_png.py (`make layout-png`).

| cell | size | area | matching |
|---|---|---|---|
| upmix_core | 73.3 by 49.7 um | 3644 um² | pair (D M1 M2 M2 M1 D) and quad (D M5 M6 M8 M7 M7 M8 M6 M5 D) common-centroid with dummies, tails interdigitated (M3 M4 M4 M3 M3 M4 M4 M3), degeneration halves either side of the switch |
| upmix_ifamp | 107.1 by 93.1 um | 9967 um² | inverter NMOS (D P N N P P N N P D) and PMOS (D P N N P D) common-centroid with dummies, feedback resistors mirror-symmetric between dummies (D XRFP XRFN D), coupling capacitors and gate bias resistors mirrored about the centre line |
| upmix_bias | 111.1 by 67.8 um | 7532 um² | the fourteen copies of the feedback resistor in one row at its width and orientation with dummies, mirror masters as tail units (D XMN1 XMN2 XMN2 XMN1 D), cascodes and the VBG replica as pair fingers, head units in one row, each row with dummies |
| upmix_lobias | 75.4 by 46.8 um | 3529 um² | coupling capacitors mirrored about the centre line, the divider's nine units and the two gate feeds each in a row of equal units with dummies |
| upmix_iqcore | 147.4 by 49.7 um | 7328 um² | the drawn core placed twice, the Q path's mirrored about the centre line; RFP and RFN cross the centre at the quad rows' height with the quad's VSS track between them, so each core sees the same wire to the tank, and VSS, VTAIL and MODE bridge the tail rows; no LO track enters the gap |
| upmix_lodiv | 125.1 by 77.3 um | 9676 um² | the master latch and I buffer left of the centre line, the slave latch and Q buffer their mirror image; each latch's clock, tracking and cross-coupled pairs common-centroid (D A B B A D), its loads side by side between dummies; the tracking pairs' gate tracks trade sides at the centre line with VSS between them, so no I net runs beside a Q net; the tail gate filter up the centre line |
| upmix_iqdivcore | 147.4 by 128.8 um | 18995 um² | the drawn I/Q core once and the drawn divider 1.8 um above it on the centre line; the four LO routes are straight metal3 drops from the divider's outputs to the cores' gate tracks, the Q routes the mirror images of the I routes and P and N of one length, each crossing RFP and RFN alike |

The pair's sources, the quad's drains and the LO gates of the core run mirror-symmetric about the centre line, and the quad row's tracks run DP, RFP, VSS, RFN, DN from the top, so each RF net sees both LO gate tracks alike (1.66 fF to each). Every port is labelled on metal in each top cell, and so is every inner net that a bench or a fit probes (SP, SN, DP and DN in the core, OUTP, OUTN and HEAD in the IF amplifier, MASTER, COPY, MIRROR, GATE, REPLICA, SHIFT, DEGENERATION and KICK in the bias, TAP in the LO bias), because an extracted netlist keeps only labelled names.

![upmix_core layout](doc/upmix_core_layout.png)
![upmix_ifamp layout](doc/upmix_ifamp_layout.png)
![upmix_bias layout](doc/upmix_bias_layout.png)
![upmix_lobias layout](doc/upmix_lobias_layout.png)
![upmix_iqcore layout](doc/upmix_iqcore_layout.png)
![upmix_lodiv layout](doc/upmix_lodiv_layout.png)
![upmix_iqdivcore layout](doc/upmix_iqdivcore_layout.png)

In the merged extraction of upmix_iqdivcore (d7aba89) each latch output carries 24.6 to 24.9 fF of wiring, each LO net 44.22 to 44.29 fF in all with the I and Q nets within 0.002 fF of each other, and each LO net couples 1.72 fF to RFP and 1.74 fF to RFN, alike for P and N.

### Integration views

Each drawn block has a LEF abstract for a user who places it in a chip. `make layout` writes build/lef/CELL.lef from Magic's `lef write` in the same script that draws the cell (never committed): the cell's size, each port's pin on the port's own metal, and the rest of its metal as obstruction. Magic makes a pin only from a label declared a port, so each script declares exactly the ports of its cell's .subckt line in spice/, in that order (layout/draw.tcl reads the line), with VDD and VSS as supplies (class inout, use power and ground). The inner nets that benches probe (SP, DP, OUTP, HEAD, TAP and the rest) stay plain labels, because a pin that the schematic lacks would fail the lef check. Every configuration of kind analog names its LEF, so sign-off's lef check judges the abstract against the layout: size, every pin on its own net's metal, and all metal under a pin or an obstruction.

| cell | LEF pins, in order |
|---|---|
| upmix_core | GP GN MODE VTAIL LOGP LOGN RFP RFN VSS |
| upmix_ifamp | IFP IFN GP GN VBG VPB VDD VSS |
| upmix_bias | IREF VTAIL VBG VPB VDD VSS |
| upmix_lobias | LOP LON LOGP LOGN VDD VSS |
| upmix_iqcore | GIP GIN GQP GQN MODE VTAIL LOGIP LOGIN LOGQP LOGQN RFP RFN VSS |
| upmix_lodiv | LO2P LO2N VTAIL LOGIP LOGIN LOGQP LOGQN VDD VSS |
| upmix_iqdivcore | GIP GIN GQP GQN MODE VTAIL LO2P LO2N RFP RFN VDD VSS |

Declaring the ports changed neither the drawing nor the netlists. A KLayout XOR of every layer of the five GDS files against those of 98fc3b2 found no difference in area, shape count or labels, and `signoff extract` on each analog configuration gave the same devices, nets and capacitors as on 98fc3b2, with the match passing. The LEFs of upmix_lodiv and upmix_iqdivcore were made the same way when the cells were drawn. The products' tops, upmix, upmix_iq and upmix_iqdiv, have xschem symbols (xschem/, see Use). The signal pins of every LEF still carry no direction (design review, row 44).

The tank stays schematic, because the kit has no inductor. Every whole-circuit row runs with the four drawn blocks extracted by Magic (capacitance only), and the tank's MIM is tuned to the extracted capacitance of RFP and RFN. The RF nets lie in the core alone, so drawing the other three blocks left that tuning as it was (flatness 0.102 dB at tt in the CI run below, as with the core alone). The I/Q pair's tank, upmix_iqtank, is tuned in the same way to the extracted upmix_iqcore, whose two quads and joining tracks load RFP and RFN (MIM w=l=7.0, centre 1976 MHz at tt by bench/iq_tank.spice). Magic extracts every finger as its own device (230 devices for the core's 11), so `make layout` also writes build/merged/CELL.spice, the same extraction with each device's parallel fingers merged into one device of the summed width and finger count (layout/extract.tcl, then scripts/merge_fingers.tcl). Fingers are never merged with m, which would give the whole device one finger's mismatch. For upmix_iqcore, whose schematic holds two upmix_core instances, scripts/merge_fingers.tcl reads the included upmix_core as well, so that it knows the kinds of device that the merged extraction must hold. Every capacitor of the extraction is kept, and the configurations hand the merged netlist to signoff by the cell's `extracted` key, which checks that it matches the schematic and holds at least half of Magic's capacitance.

## Model

The linearity rows and the model's agreement are judged on a behavioural model, model/upmix.va, which OpenVAF compiles (`make model` writes build/model/upmix.osdi, which is never committed, and signoff/upmix.toml loads it into every simulation). It stands for everything between the IF port and the tank: an input resistance rin across the IF port (half of it from each input to ground), and a differential output current

    i(RFP) - i(RFN) = (g1·v + g3·v³) · tanh(v_LO / v_sw)

where v is the IF port voltage, v_LO the voltage between the quad gates, and g1 and g3 are those of the selected mode. Each output also carries a capacitance and a conductance, and each quad gate a capacitance. The model drives the real upmix_tank with 0.5 pF on each output, and its LO comes through the real upmix_lobias. It has no fixed quad-loss factor, because the tanh carries the switching.

The model bench (scripts/model.tcl) fits these parameters at each corner from block simulations through the run's own netlists, so every drawn block is its merged extraction, and the core is read only at its ports. A short transient of the whole mixer gives the quad gate levels at a flat part of the LO (1.769 and 1.040 V at tt) and the IF port's DC level. The coupling capacitors are open in .dc and .ac, so every fit then holds LOGP and LOGN at those two levels, in both LO states:

| fit | simulation | gives |
|---|---|---|
| IF amplifier | .dc of the source EMF against the inverter outputs | rin, and a1, a3 of the amplifier |
| coupling | .ac at 50 MHz of the amplifier driving the core, each mode | k, the share of OUTP - OUTN that reaches GP - GN |
| pair | .dc of GP - GN against i(RFP) - i(RFN), each mode | b1, b3 of the pair, each mode |
| quad | .dc of LOGP - LOGN about the levels' mean, with 20 mV on the pair | v_sw |
| drains | .ac at 1950 MHz of RFP and RFN, and of LOGP and LOGN, driven differentially | output C and G, gate C |

g1 = k·a1·b1 and g3 = k·b1·a3 + b3·(k·a1)³, so the IF amplifier's own third-order term is in the model. The amplifier is fitted against the port voltage that rin would show for the source's EMF, not against its own port voltage, because its input conductance falls as it compresses and the model's port is linear. The odd terms come from seventh-order fits, so that a3 and b3 are the small-signal coefficients over the sweeps. The fitting and intercept code is in scripts/fit.tcl and tested in tests/fit.test. The bench then runs the model's two-tone transient (50 and 55 MHz at -25 dBm each, IM3 at LO + 45 and LO + 60 MHz) and prints iip3_high_dbm and iip3_low_dbm, referred to the available power of the 100 ohm source. In the same run it simulates the transistor conversion gain at 50 MHz on the circuit of bench/conversion.spice, and the model on that circuit with the model in place of the mixer, and prints cg_error_db (high mode) and cg_error_low_db. No parameter is fitted to that gain. `make linearity` runs a transistor two-tone at tt, ss_cold and ss_hot with the same tones and windows, outside CI, and doc/linearity.rst records it against the model.

## Results

The tables of this README come from `.ci/run` on a clean clone of commit 3521098 (2026-12-25) with an empty HOME, which ran the unit tests (429 passed) and `signoff run` on signoff/bias.toml, core.toml, ifamp.toml, iqcore.toml, iqdivcore.toml, lobias.toml, lodiv.toml, upmix.toml, upmix_iq.toml and upmix_iqdiv.toml with the PDK's device models. scripts/results_table.tcl wrote them from that run's reports and from the netlists it simulated. The source column names the netlist of each figure: "extracted layout" is the merged extraction of the drawn cells that the table's first line names, with the other cells schematic, and "model" is the behavioural model fitted in the same run from block simulations of that netlist. Rows with several runs give their range: the mismatch, carrier leakage and start-up seed rows of the three products run 10 fixed seeds at tt, gain_step_crossing 10 seeds at ff with 1.62 V and 85 C, and function_corners runs each process corner at both ends of supply and temperature. A dash marks a corner at which the row is not run. `signoff run` ended SIGNOFF PASS on all ten configurations, and all six planted faults were caught.

CPU time. `time bash .ci/run` on that clean clone took 622 s of wall time on 8 cores and 49.4 CPU-minutes (user 48 min 31 s, system 53 s), within the 60 CPU-minutes that everything may take (30 minutes on 2 cores). Earlier clean-clone runs of a672f91, feb6813, f43deac and fd08ef4, with the same cells and benches, read 45.4 (577 s), 51.4 (618 s), 47.9 (584 s) and 47.7 (577 s) and the same figures in every table. The pair on its divider brought most of the rise from the 17.1 CPU-minutes of the run of 8638d6a. Alone, on d7aba89 with the same cells and benches, `signoff run signoff/upmix_iqdiv.toml` took 21.7 CPU-minutes (its 14 conversion runs about 9, the eight division runs about 6.3), signoff/iqdivcore.toml 2.2 with its planted fault, and signoff/lodiv.toml 0.3. That leaves about 21 to 27 for the unit tests, the layouts and the seven earlier configurations, against the 17.1 to 19.5 that clean-clone runs of them read before; the I/Q pair's own configuration alone read 5.6 (c0ab6f8), and a review run of 8638d6a on this machine read 30.2 for all seven. The spread between readings was not looked into, and the budget leaves 8.6 to 14.6 CPU-minutes of margin.

Each drawn block alone, with the rest of the mixer around it as schematic. DRC has zero errors in KLayout's deck and Magic's rules for every cell, upmix_iqcore, upmix_lodiv and upmix_iqdivcore included, LVS matches, each LEF abstract passes the lef check (size, every pin on its own net's metal, all metal under a pin or an obstruction), the layout faults of the core and the LO bias are caught, and so is the divider's slave clock slip, drawn in its layout script and schematic.

The core (bench/core.spice), from signoff/core.toml:

<!-- written by scripts/results_table.tcl -->
Netlists of this run (extracted from the layout: upmix_core).

| row | limit | tt | ss_cold | ss_hot | ff_cold | source | status |
|---|---|---|---|---|---|---|---|
| core_step | at least 6, at most 10 dB | 7.879 | 8.852 | 7.901 | 7.858 | extracted layout | met |
<!-- end of the written table -->

The IF amplifier (bench/s11.spice, the worse mode), from signoff/ifamp.toml:

<!-- written by scripts/results_table.tcl -->
Netlists of this run (extracted from the layout: upmix_ifamp).

| row | limit | tt | ss_cold | ss_hot | ff_cold | source | status |
|---|---|---|---|---|---|---|---|
| ifamp_s11 | at most -10 dB | -43.27 | -32.61 | -20.79 | -20.14 | extracted layout | met |
<!-- end of the written table -->

The bias (bench/bias.spice), from signoff/bias.toml:

<!-- written by scripts/results_table.tcl -->
Netlists of this run (extracted from the layout: upmix_bias).

| row | limit | tt | ss_cold | ss_hot | ff_cold | source | status |
|---|---|---|---|---|---|---|---|
| bias_tail | at least 0.9, at most 1.1 mA | 0.9903 | 0.9994 | 0.9852 | 0.9963 | extracted layout | met |
<!-- end of the written table -->

The LO bias (bench/lobias.spice), from signoff/lobias.toml:

<!-- written by scripts/results_table.tcl -->
Netlists of this run (extracted from the layout: upmix_lobias).

| row | limit | tt | ss_cold | ss_hot | ff_cold | source | status |
|---|---|---|---|---|---|---|---|
| lobias_swing | at least 0.9 V/V | 0.9476 | 0.9533 | 0.9532 | 0.9406 | extracted layout | met |
<!-- end of the written table -->

The I/Q core (bench/iqcore.spice: the drawn upmix_iqcore alone, high mode, its gates fed through the IF amplifiers' output resistance and coupling with Q leading I, LO through two upmix_lobias, the upmix_iqtank as load), from signoff/iqcore.toml:

<!-- written by scripts/results_table.tcl -->
Netlists of this run (extracted from the layout: upmix_iqcore).

| row | limit | tt | ss_cold | ss_hot | ff_cold | source | status |
|---|---|---|---|---|---|---|---|
| iqcore_irr | at least 30 dB | 80.46 | 85.26 | 78.79 | 84.84 | extracted layout | met |
<!-- end of the written table -->

The LO divider (bench/lodiv.spice: the drawn upmix_lodiv alone with LO2 nominal, the I/Q core's quads, one upmix_bias and upmix_iqtank as its load), from signoff/lodiv.toml:

<!-- written by scripts/results_table.tcl -->
Netlists of this run (extracted from the layout: upmix_lodiv).

| row | limit | tt | ss_cold | ss_hot | ff_cold | source | status |
|---|---|---|---|---|---|---|---|
| lodiv_swing | at least 0.5 V | 0.6291 | 0.7135 | 0.6897 | 0.5658 | extracted layout | met |
<!-- end of the written table -->

The I/Q core on its divider (bench/iqdivcore.spice: the drawn upmix_iqdivcore with LO2 nominal, its gates fed as in the I/Q core's bench, one upmix_bias and upmix_iqtank), from signoff/iqdivcore.toml:

<!-- written by scripts/results_table.tcl -->
Netlists of this run (extracted from the layout: upmix_iqdivcore).

| row | limit | tt | ss_cold | ss_hot | ff_cold | source | status |
|---|---|---|---|---|---|---|---|
| iqdivcore_quadrature | at most 1 deg | 0.01988 | 0.03907 | 0.06588 | 0.0531 | extracted layout | met |
<!-- end of the written table -->

The whole mixer's table, the I/Q pair's and that of the pair on its divider stand at the top of this README.

The mixer. No row misses its limit. The model meets iip3_low with 0.26 dBm at ss_cold and 2.01 dBm at ss_hot, and agrees with the transistors' conversion gain within 0.13 to 0.33 dB at the four corners. The stretch row iip3_high is lowest at ss_cold, -6.72 dBm against -8 dBm. The LO at the output (carrier leakage) is set by the pair's offset, which the quad commutates to the LO frequency. Over the ten seeds it reaches 12.58 mV in high mode and 6.97 mV in low mode against 13 mV, and with no mismatch it stays under 0.1 mV at every corner (doc/datasheet_tables.rst). With every block extracted the devices draw other values on each seed than with the core alone, and 40 seeds at tt stay within 12.58 and 8.08 mV (doc/failures.rst). The conversion gain spreads from 13.92 to 15.60 dB over the ten seeds. All four planted faults are caught in that run. The switch tied to VSS fails idd_change (115 to 156 percent). The degeneration halves drawn and written 2 um long fail iip3_low at ss_cold (-5.23 dBm against -5 dBm, a thin catch that the transistor two-tone under the same fault confirmed at -5.16 dBm on earlier cells, doc/failures.rst). A quad gate strapped to the wrong LO net in the core's layout script fails LVS, and so do the LO bias's two gate feeds joined at their LO ends (LOGP and LOGN shorted). The transistor two-tone (doc/linearity.rst, run from 3d5f31a with every block extracted) puts the model within 0.43 dB of the transistors' IIP3 in both modes at tt, ss_cold and ss_hot. Outside the rows, `make crossings` (run of 0d84b27, doc/crossings.rst) runs each block's shortest bench of both products at six crossings of the specification's ranges, with every transistor block extracted, and the conversion benches over the ten seeds at both ends of the gain step. The step is lowest at ss, 1.62 V, 85 C with low R and C: 6.50 dB nominal and 6.40 dB on seed 8, which is 0.40 dB above the 6 dB minimum and the lowest point found for either product. It is highest at ff, 1.98 V, -40 C with high R and C, 9.65 dB on seed 5, 0.35 dB under the maximum. cg_high is lowest at ff, 1.62 V, 85 C with low R and C (11.71 dB, 3.25 dB under tt). Over the seeds at ff, 1.98 V, -40 C with high R and C the LO at the output reaches 16.30 mV in high mode on seed 4, above the 13 mV that carrier_leakage_high holds at tt, where the wanted sideband is also 2.5 dB above tt. No row holds leakage at that crossing, and the carrier-leakage trim planned after the LO divider is the way past it. doc/transients.rst records the transient lengths and checks, on today's cells for both products (runs of 7c3780d at tt and at ff, 1.62 V, 85 C with low R and C), that the short windows give the figures of long and settled runs: every gain within 0.0023 dB and idd_change within 0.0037 points. Two figures of the I/Q pair lie outside that record's own tolerances and stand in signoff/pending: the nominal image rejection near 80 dB, which a disturbance of the solver at 240 to 270 ns lowers by up to 10.6 dB (about 0.03 dB at the 30 dB limit), and the low-mode LO at the output at tt, 0.0316 mV above its settled value against 0.03 mV.

The I/Q pair. No row misses its limit. The single-sideband gain in high mode is 19.53 dB at worst (ss_hot), with the gain step 7.84 to 8.84 dB and the supply current changing by under 0.01 percent between the modes. With no mismatch the image rejection is 77.1 to 82.6 dB at the four corners in both modes. Over the ten fixed seeds it falls to 36.5 dB in high mode and 36.28 dB in low mode at worst, the paths' gain ratio set by the matched feedback resistors (doc/design_review.rst, rows 31 and 34), and over 40 seeds (`make iq-seeds`, run of f51139a, doc/iq_seeds.rst) to 35.82 and 32.82 dB. The carrier leakage over the ten seeds is -29.42 dBc at worst in high mode against -25 dBc, and -28.84 dBc in low mode against -20 dBc, and over the 40 seeds -29.19 and -28.12 dBc. The power at tt is 15.2 mW against 16 mW, nearly twice the mixer's 7.82, and the pair starts within 1010 ns at every corner and settles at 7.12 to 8.78 mA. The tank's centre is 1976 MHz at tt with a loaded Q of 4.89. The planted LO swap on the Q path's LO bias (tests/faults/iq_lo_swap.patch) sends out the image and fails iq_image_rejection_band at tt with -73.86 dB. `make iq-curves` (run of c0ab6f8, doc/iq_curves.rst) gives 71.5 to 82.0 dB of rejection in high mode with ideal quadrature from 50 to 100 MHz, and 41.4 dB at 1 degree, 32.0 at 3 and 27.5 at 5 degrees of LO quadrature error at 50 MHz, so the LO's quadrature, not the cells, sets the pair's rejection once it is off by more than a fraction of a degree. At the crossings (the same run of `make crossings`) the pair's gain step is 6.49 dB nominal and 6.45 dB on its lowest seed at ss, 1.62 V, 85 C with low R and C, its image rejection stays at 36.19 dB or more over the seeds, and its power reaches 16.16 mW on seed 7 there, above the 16 mW that iq_power holds at tt.

The I/Q pair on its divider. No row misses its limit. The single-sideband gain in high mode is 18.82 dB at worst (ss_hot), about 0.7 dB under upmix_iq's, with the gain step 7.57 to 8.75 dB. The power at tt is 23.94 mW against 25 mW, of which the divider takes about 8.7. With no mismatch the image rejection is 53.7 to 66.3 dB at the four corners in both modes, lower than upmix_iq's 77 to 83 dB on ideal external phases. The divider's quadrature at the quad gates is within 0.07 degree at every corner (iqdivcore_quadrature), which alone would leave about 65 dB at worst, so part of the difference comes from elsewhere in the drawn parent; that was not looked into. Over the ten fixed seeds the rejection falls to 35.49 dB in high mode and 37.33 dB in low mode, and over 40 seeds (`make iqdiv-seeds`, doc/iqdiv_seeds.rst, run of 396d1b0 on d7aba89's cells) to 35.49 and 34.82 dB, near upmix_iq's 36.28 dB over its ten seeds and above its 32.82 dB over 40. The carrier leakage over the ten seeds is -31.84 dBc at worst in high mode and -29.56 dBc in low mode, and over the 40 seeds -28.47 and -26.46 dBc. With LO2 6 dB under nominal every corner keeps 18.73 dB of gain and 65.2 dB of rejection. The bias settles within 1015 ns at every corner with LO2 still, and the divider divides with I leading Q in the 40 I periods that follow the ramp's end at every corner, also with LO2 starting 1 us late. The divider alone swings the quad gates by 0.566 V at worst (ff_cold) against the 0.5 V of its row. The planted slip that clocks the slave latch from the master's phase (tests/faults/lodiv_clock_slip.patch, in the layout script and schematic) stops the division, the Q gates never cross, and iqdivcore_quadrature reads 360 degrees, the figure that quadrature::phases gives to outputs with no quadrature at all. `make iqdiv-duty` (doc/iqdiv_duty.rst, d7aba89) gives 41.6 dB of rejection at 49 percent LO2 duty and 45.3 dB at 51, and `make lodiv-sensitivity` (doc/lodiv_sensitivity.rst) finds division at 3.5 to 4 GHz from 0.20 V peak-to-peak per side at tt, a quarter of the nominal drive. At the six crossings of the specification's ranges (doc/crossings_iqdiv.rst, run on a22c115) every figure meets its row: the gain step is lowest at ss, 1.62 V, 85 C with low R and C (6.46 dB), where the quadrature error is largest (0.29 degree), and the power reaches 24.51 mW at ff, 1.98 V, -40 C with high R and C.

## Ports

| port | direction | level |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, -40 to 85 C |
| IFP, IFN | in | self-biased near 0.7 V, from a 100 ohm differential source through a 1 nF off-chip DC block per side (the benches' value) |
| LOP, LON | in | 1900 MHz square, 0.8 V peak-to-peak per side open circuit, 50 ohm per side, AC coupled on chip |
| MODE | in | CMOS level, high selects high gain |
| IREF | in | 50 uA into the pin |
| RFP, RFN | out | tank nodes at VDD, 0.5 pF load per side |

The I/Q pair's ports (two IF ports, two LO ports, and MODE, IREF, RFP, RFN, VDD and VSS as the mixer's) are listed in the datasheet's section on the transmit I/Q pair, with its sideband convention. upmix_iqdiv has the pair's IF ports and one LO2 port (LO2P, LO2N: 3800 MHz square, 0.8 V peak-to-peak per side open circuit from 50 ohm per side, duty cycle 50 ± 0.5 percent), listed in the datasheet's section on the I/Q pair on one LO port.

## Cells and benches

Each cell is one hand-written SPICE subcircuit under spice/, and spice/upmix.spice only connects them. The benches under bench/ are plain ngspice decks that print their figures as `name = number`. The conversion, flatness and core benches write their waveforms, and scripts/conversion.tcl and scripts/flatness.tcl take the tones from them with the DFT in scripts/tone.tcl. The core bench (bench/core.spice) drives the drawn core alone, its gates through the IF amplifier's output resistance and coupling, with upmix_bias, upmix_lobias and upmix_tank around it. Each other drawn block is judged alone with the rest of the mixer around it as schematic. The IF amplifier's row reads the worse mode's S11 from the s11 bench, bench/bias.spice reads the current of a copy of one tail (twenty tail units at 0.25 V) on the extracted bias's VTAIL, and bench/lobias.spice the quad gates' DC level and the share of the LO port's swing that reaches the gates at 1900 MHz. The loop bench (scripts/loopgain.tcl) breaks the IF amplifier's loop at the inverter inputs and measures the loop gain by Tian's double injection. The model bench (scripts/model.tcl) is described under Model. The I/Q pair's benches drive spice/upmix_iq.spice: bench/iq_conversion.spice (both sidebands and the LO at the output in each mode, read by scripts/iq.tcl), bench/iq_flatness.spice (IF tones at 50, 70 and 100 MHz together, scripts/iq_flatness.tcl), bench/iq_s11.spice (each IF port with the other terminated), bench/iq_startup.spice and bench/iq_tank.spice (the tank's centre and loaded Q with both quads held in one LO state). bench/iqcore.spice drives the drawn I/Q core alone, as the core bench does the core. The pair on its divider has the same benches on LO2 (bench/iqdiv_conversion.spice, iqdiv_flatness.spice, iqdiv_s11.spice, iqdiv_startup.spice, and iqdiv_lowdrive.spice at 6 dB under nominal drive), the division benches (iqdiv_division.spice and iqdiv_division_late.spice), and bench/lodiv.spice and bench/iqdivcore.spice for the divider and its parent cell. The divider's benches read the quad gates' zero crossings with scripts/quadrature.tcl, tested in tests/quadrature.test. The datasheet is doc/datasheet.rst. The crossings of the specification's ranges are recorded in doc/crossings.rst, the design review's findings and their coverage in doc/design_review.rst, the length of each bench's transient in doc/transients.rst, and the failures met on the way in doc/failures.rst.

## Use

`make sim` builds the layouts, their merged extractions and the model, then runs the whole mixer's conversion bench at the typical corner (`signoff sim signoff/upmix.toml conversion --corner tt`) and prints its figures. On a fresh clone with an empty HOME it prints one line per drawn cell ("layout: upmix_bias" and so on, then "merged: ..."), the openvaf line, then seven lines of figures (the nominal run, its ten seeds, tt at the four ends of supply and temperature, and ten seeds at 1.62 V and 85 C), one line per row (`row cg_high, met ...`) and "Not a sign-off. Schematic of upmix_tank". That took 67 s of wall time on 8 cores and 6.3 CPU-minutes (commit af46d34), nearly all of it the 25 transient runs at tt. `make check` runs the unit tests (`tclsh tests/all.tcl`), builds the layouts and the model and then runs `signoff run` on every configuration in signoff/: core.toml, ifamp.toml, bias.toml and lobias.toml sign off each drawn block alone, upmix.toml the whole mixer with every drawn block extracted, iqcore.toml the drawn I/Q core alone, upmix_iq.toml the I/Q pair with every drawn block extracted, lodiv.toml the drawn divider alone (its gate swing into the quads), iqdivcore.toml the drawn I/Q core on its divider (the quadrature at the quad gates, through the drawn routes) and upmix_iqdiv.toml the pair on its divider with every drawn block extracted. This is the test command that CI runs through .ci/run. These targets run outside CI:

| target | does |
|---|---|
| `make datasheet` | curves at tt and ss_hot, the model's two-tone sweep, the plots and the tables of doc/datasheet.rst |
| `make linearity` | transistor and model two-tone at tt, ss_cold and ss_hot, written to doc/linearity.rst |
| `make crossings` | each block's shortest bench of both products at the six crossings of bench/crossing_corners.toml (bench/crossings.toml for upmix, bench/crossings_iq.toml for the I/Q pair), and the conversion benches over the ten seeds at both ends of the gain step, recorded in doc/crossings.rst (about 20 CPU-minutes) |
| `make layout-png` | the layout pictures of doc/ |
| `make iq-curves` | the I/Q pair's image rejection against LO quadrature error and IF frequency at tt, doc/iq_curves.rst and its figure |
| `make iq-seeds` | the I/Q pair's image rejection and carrier leakage over 40 seeds at tt, doc/iq_seeds.rst |
| `make datasheet-iq-tables` | the I/Q pair's datasheet tables from a sign-off run of signoff/upmix_iq.toml (DATASHEET_IQ, DATASHEET_RUN) |
| `make datasheet-iqdiv-tables` | the same for the pair on its divider, from a run of signoff/upmix_iqdiv.toml (DATASHEET_IQDIV, DATASHEET_RUN) |
| `make crossings-iqdiv` | the divider's quadrature and division benches and the pair's conversion at the six crossings, recorded by hand in doc/crossings_iqdiv.rst (about 15 CPU-minutes) |
| `make lodiv-sensitivity` | the least LO2 drive at which the divider divides, 1 to 6 GHz at tt and ss_cold, doc/lodiv_sensitivity.rst and its figure (about 16 CPU-minutes) |
| `make iqdiv-duty` | the pair's image rejection with LO2 at 49, 50 and 51 percent duty at tt, doc/iqdiv_duty.rst |
| `make iqdiv-seeds` | the pair on its divider over 40 seeds at tt, doc/iqdiv_seeds.rst (about 27 CPU-minutes) |

The project needs these tools on PATH: ngspice 45, Magic with the sky130A PDK under $PDK_ROOT, OpenVAF (`openvaf`), tclsh 8.6 with tcllib and tcltest, xschem (its batch netlister, for the symbols' pin-order test), GNU make, and `signoff`, the sign-off command of the design flow. `make layout-png` also needs KLayout's Python module ($PYTHON_EXE), and `make datasheet` needs gnuplot, which it installs (Debian package gnuplot-nox) when it is missing. `signoff` judges every row of the specification, and the IP is signed off only when the last line of `signoff run` reads SIGNOFF PASS. SIGNOFF OPEN means that every failing item stands in signoff/pending, the list of rows not yet met and parts not yet built, which CI prints. signoff/upmix.limits.toml and signoff/core.limits.toml are unchanged copies of the locked rows, and `signoff run` checks them against the lock.

### Placing the IP in xschem

Each product has a symbol in xschem/ (upmix.sym, upmix_iq.sym and upmix_iqdiv.sym) with the inputs on the left, RFP and RFN on the right, VDD on top and VSS at the bottom. To place one, we add the folder to the library path in xschemrc and insert the symbol as usual. The symbol writes only the instance line, with its pins in the order of the .subckt line, and calls the subcircuit of the same name, so the netlist must .include the product's file from spice/ next to the SKY130 models. `make test` netlists one instance of each symbol with xschem in batch and compares the instance line with the .subckt line, so xschem (3.4.7 here) must be on PATH for the unit tests too.

```
# xschemrc
append XSCHEM_LIBRARY_PATH :/path/to/upmix/xschem

# in the netlist of a schematic with upmix_iq.sym placed as x1
x1 IFIP IFIN IFQP IFQN LOIP LOIN LOQP LOQN MODE IREF RFP RFN VDD VSS upmix_iq
.include /path/to/upmix/spice/upmix_iq.spice
```
