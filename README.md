# upmix

upmix is the transmit up-conversion mixer of a 2 GHz transceiver in SKY130 at 1.8 V. It takes a 50 to 100 MHz differential IF and delivers 1950 to 2000 MHz to the PA driver. Two gain modes about 8 dB apart are set by a switch across the source degeneration of a split-tail NMOS pair. The switch sees no DC voltage between its terminals, so the bias is the same in both modes.

```
          IFP/IFN                 GP/GN                                        RFP/RFN
 100 ohm ──► upmix_ifamp* ──MIM──┬──► upmix_core*: split-tail pair ──► quad ──► upmix_tank ──► PA driver
 AC coupled       ▲              │            ▲         ▲              ▲                   0.5 pF per side
                 VPB            VBG         MODE      VTAIL        LOGP/LOGN
                        upmix_bias* ◄── IREF 50 uA                upmix_lobias* ◄── LOP/LON, 50 ohm per side

 * drawn and extracted; upmix_tank stays schematic
```

The IF amplifier is a pair of low-threshold CMOS inverters with resistive feedback, matched to 100 ohm differential. Both inverters draw their 2 mA from one PMOS head source. We feed that head from a constant-gm reference in upmix_bias, a beta multiplier whose resistor is a string of copies of the feedback resistor, so the inverters' gm follows 1/Rf over the poly corners and the amplifier's gain holds. The inverter outputs are AC coupled to the gates of the pair (M1, M2 in upmix_core). Each pair device has its own 1 mA tail, a 20-unit mirror of IREF whose master is held at the tails' drain voltage, and a 264 ohm res_generic_po in two 132 ohm halves links the two sources. The pair is 120 um by 0.3 um a side, four times the area of the 60 by 0.15 um pair it replaced, because the quad commutates the pair's offset current straight to the LO frequency and the LO at the output falls with the offset. The 1.8 pF coupling capacitors then pass 0.87 of the inverters' swing to the larger gates at tt. In high mode an nfet_01v8 switch shorts that resistor. Gain control by switched source degeneration of an inverter transconductor is described in J.-J. Wang et al., "Low power up-conversion mixer with gain control function", AEÜ International Journal of Electronics and Communications, 2016, Section 2. Here the inverters form a separate matched IF amplifier, and the switched degeneration sits in the split-tail pair. The quad (M5 to M8) is driven by a 1900 MHz LO through on-chip coupling with its gates biased at 7/9 of VDD, and the load is a 7 nH parallel tank with a loaded Q near 5, centred at 1975 MHz.

## Layout

Every transistor block is drawn: upmix_core, upmix_ifamp, upmix_bias and upmix_lobias each have one Magic script under layout/ that places the kit's device generators and draws straight wires between them. The small drawing helpers (rectangle, via, track, placing a generated cell, writing the GDS) are kept once in layout/draw.tcl, which every script sources. Each cell is matched within itself, because each has its own LVS, and no device array spans two cells. `make layout` writes build/layout/CELL.gds for every script, which is never committed, and the pictures below are drawn from them by scripts/layout_png.py (`make layout-png`).

| cell | size | area | matching |
|---|---|---|---|
| upmix_core | 73.3 by 49.7 um | 3644 um² | pair (D M1 M2 M2 M1 D) and quad (D M5 M6 M8 M7 M7 M8 M6 M5 D) common-centroid with dummies, tails interdigitated (M3 M4 M4 M3 M3 M4 M4 M3), degeneration halves either side of the switch |
| upmix_ifamp | 107.1 by 93.1 um | 9967 um² | inverter NMOS (D P N N P P N N P D) and PMOS (D P N N P D) common-centroid with dummies, feedback resistors mirror-symmetric between dummies (D XRFP XRFN D), coupling capacitors and gate bias resistors mirrored about the centre line |
| upmix_bias | 111.1 by 67.8 um | 7532 um² | the fourteen copies of the feedback resistor in one row at its width and orientation with dummies, mirror masters as tail units (D XMN1 XMN2 XMN2 XMN1 D), cascodes and the VBG replica as pair fingers, head units in one row, each row with dummies |
| upmix_lobias | 75.4 by 46.8 um | 3529 um² | coupling capacitors mirrored about the centre line, the divider's nine units and the two gate feeds each in a row of equal units with dummies |

The pair's sources, the quad's drains and the LO gates of the core run mirror-symmetric about the centre line, and the quad row's tracks run DP, RFP, VSS, RFN, DN from the top, so each RF net sees both LO gate tracks alike (1.66 fF to each). Every port is labelled on metal in each top cell, and so is every inner net that a bench or a fit probes (SP, SN, DP and DN in the core, OUTP, OUTN and HEAD in the IF amplifier, MASTER, COPY, MIRROR, GATE, REPLICA, SHIFT, DEGENERATION and KICK in the bias, TAP in the LO bias), because an extracted netlist keeps only labelled names.

![upmix_core layout](doc/upmix_core_layout.png)
![upmix_ifamp layout](doc/upmix_ifamp_layout.png)
![upmix_bias layout](doc/upmix_bias_layout.png)
![upmix_lobias layout](doc/upmix_lobias_layout.png)

The tank stays schematic, because the kit has no inductor. Every whole-circuit row runs with the four drawn blocks extracted by Magic (capacitance only), and the tank's MIM is tuned to the extracted capacitance of RFP and RFN. Magic extracts every finger as its own device (230 devices for the core's 11), so `make layout` also writes build/merged/CELL.spice, the same extraction with each device's parallel fingers merged into one device of the summed width and finger count (layout/extract.tcl, then scripts/merge_fingers.tcl). Fingers are never merged with m, which would give the whole device one finger's mismatch. Every capacitor of the extraction is kept, and the configurations hand the merged netlist to signoff by the cell's `extracted` key, which checks that it matches the schematic and holds at least half of Magic's capacitance.

## Model

The linearity rows and the model's agreement are judged on a behavioural model, model/upmix.va, which OpenVAF compiles (`make model` writes build/model/upmix.osdi, which is never committed, and signoff/upmix.toml loads it into every simulation). It stands for everything between the IF port and the tank: an input resistance rin across the IF port (half of it from each input to ground), and a differential output current

    i(RFP) - i(RFN) = (g1·v + g3·v³) · tanh(v_LO / v_sw)

where v is the IF port voltage, v_LO the voltage between the quad gates, and g1 and g3 are those of the selected mode. Each output also carries a capacitance and a conductance, and each quad gate a capacitance. The model drives the real upmix_tank with 0.5 pF on each output, and its LO comes through the real upmix_lobias. It has no fixed quad-loss factor, because the tanh carries the switching.

The model bench (scripts/model.tcl) fits these parameters at each corner from block simulations through the run's own netlists, so the core is the extracted one and is read only at its ports. A short transient of the whole mixer gives the quad gate levels at a flat part of the LO (1.769 and 1.040 V at tt) and the IF port's DC level. The coupling capacitors are open in .dc and .ac, so every fit then holds LOGP and LOGN at those two levels, in both LO states:

| fit | simulation | gives |
|---|---|---|
| IF amplifier | .dc of the source EMF against the inverter outputs | rin, and a1, a3 of the amplifier |
| coupling | .ac at 50 MHz of the amplifier driving the core, each mode | k, the share of OUTP - OUTN that reaches GP - GN |
| pair | .dc of GP - GN against i(RFP) - i(RFN), each mode | b1, b3 of the pair, each mode |
| quad | .dc of LOGP - LOGN about the levels' mean, with 20 mV on the pair | v_sw |
| drains | .ac at 1950 MHz of RFP and RFN, and of LOGP and LOGN, driven differentially | output C and G, gate C |

g1 = k·a1·b1 and g3 = k·b1·a3 + b3·(k·a1)³, so the IF amplifier's own third-order term is in the model. The amplifier is fitted against the port voltage that rin would show for the source's EMF, not against its own port voltage, because its input conductance falls as it compresses and the model's port is linear. The odd terms come from seventh-order fits, so that a3 and b3 are the small-signal coefficients over the sweeps. The fitting and intercept code is in scripts/fit.tcl and tested in tests/fit.test. The bench then runs the model's two-tone transient (50 and 55 MHz at -25 dBm each, IM3 at LO + 45 and LO + 60 MHz) and prints iip3_high_dbm and iip3_low_dbm, referred to the available power of the 100 ohm source. In the same run it simulates the transistor conversion gain at 50 MHz on the circuit of bench/conversion.spice, and the model on that circuit with the model in place of the mixer, and prints cg_error_db (high mode) and cg_error_low_db. No parameter is fitted to that gain. `make linearity` runs a transistor two-tone at tt, ss_cold and ss_hot with the same tones and windows, outside CI, and doc/linearity.rst records it against the model.

## Results

The tables come from `.ci/run` on a clean clone of commit 2484ca7 (2026-12-24) with an empty HOME, which ran the unit tests (168 passed) and `signoff run` on signoff/core.toml and signoff/upmix.toml with the PDK's device models. scripts/results_table.tcl wrote them from that run's report and from the netlists it simulated. The source column names the netlist of each figure: "extracted layout" is the whole circuit with upmix_core's merged extraction and the other cells schematic, and "model" is the behavioural model fitted in the same run from block simulations of that netlist. Rows with several runs give their range: the mismatch, carrier leakage and start-up seed rows run 10 fixed seeds at tt, gain_step_crossing 10 seeds at ff with 1.62 V and 85 C, and function_corners runs each process corner at both ends of supply and temperature. A dash marks a corner at which the row is not run. The rows after model_agreement are the project's own. `signoff run` ended SIGNOFF PASS on both configurations.

CPU time. `time bash .ci/run` on that clean clone took 189 s of wall time on 8 cores and 15.7 CPU-minutes (user 15 min 33 s, system 12 s). A run of cf64691 before the last review commit gave the same tables and 15.4 CPU-minutes. Before the merged extraction and the shorter transients a clean-clone CI run took 133 CPU-minutes. The drawn blocks of the next step have 60 CPU-minutes, and the I/Q pair 100.

The drawn core alone (bench/core.spice), from signoff/core.toml. DRC has zero errors in KLayout's deck and Magic's rules, LVS matches, and the layout fault is caught.

<!-- written by scripts/results_table.tcl -->
Netlists of this run (extracted from the layout: upmix_core).

| row | limit | tt | ss_cold | ss_hot | ff_cold | source | status |
|---|---|---|---|---|---|---|---|
| core_step | at least 6, at most 10 dB | 7.878 | 8.851 | 7.899 | 7.858 | extracted layout | met |
<!-- end of the written table -->

The whole mixer, from signoff/upmix.toml. Note that signoff labels these rows "met on the schematic" although the run's netlist of upmix_core is the merged extraction, which signoff/pending lists as a fault of the tool.

<!-- written by scripts/results_table.tcl -->
Netlists of this run (extracted from the layout: upmix_core; schematic: upmix_bias, upmix_ifamp, upmix_lobias, upmix_tank).

| row | limit | tt | ss_cold | ss_hot | ff_cold | source | status |
|---|---|---|---|---|---|---|---|
| cg_high | at least 5 dB | 15.01 | 16.55 | 14.08 | 15.3 | extracted layout | met |
| gain_step | at least 6, at most 10 dB | 7.875 | 8.844 | 7.894 | 7.861 | extracted layout | met |
| gain_step_mismatch | at least 6, at most 10 dB | 7.767 to 7.94 (10 runs) | - | - | - | extracted layout | met |
| idd_change | at most 2 % | 0.00494 | 0.0071 | 0.00551 | 0.00443 | extracted layout | met |
| idd_change_mismatch | at most 2 % | 0.00422 to 0.00621 (10 runs) | - | - | - | extracted layout | met |
| power | at most 12 mW | 7.813 | - | - | - | extracted layout | met |
| s11_high | at most -10 dB | -44.65 | -31.6 | -20.48 | -19.94 | extracted layout | met |
| s11_low | at most -10 dB | -44.94 | -31.78 | -20.5 | -19.94 | extracted layout | met |
| flatness | at most 1 dB | 0.101 | 0.582 | 0.6136 | 0.3491 | extracted layout | met |
| iip3_low | at least -5 dBm | - | 0.2006 | 1.948 | - | model | met |
| iip3_high | at least -8 dBm | -5.132 | -6.812 | -4.665 | -5.821 | model | stretch, met |
| nf_high | at most 15 dB | 12.36 | 10.56 | 12.83 | 11.95 | extracted layout | stretch, met |
| function_typical | at least 5 dB | 15.01 | - | - | - | extracted layout | met |
| function_corners | at least 5 dB | 13.42 to 16.89 (4 runs) | - | 14.08 to 17.69 (4 runs) | 11.74 to 15.3 (4 runs) | extracted layout | met |
| stability | at most 1 dB | 0 | 0 | 0 | 0 | extracted layout | met |
| startup | at most 2000 ns | 524.5 | 913.5 | 692.5 | 416.5 | extracted layout | met |
| model_agreement | at most 1 dB | 0.1681 | 0.3383 | 0.2972 | 0.1107 | model | met |
| stability_emf | at most 1 dB | 0.0006399 | 0.0001642 | 4.534e-05 | 0.001412 | extracted layout | met |
| startup_current | at least 3.3, at most 5.0 mA | 4.337 | 3.652 | 4.045 | 4.534 | extracted layout | met |
| loop_margin | at least 45 deg | 132.3 | 128.1 | 123.7 | 142.4 | extracted layout | met |
| gain_step_crossing | at least 6, at most 10 dB | - | - | - | 6.696 to 6.873 (10 runs) | extracted layout | met |
| carrier_leakage_high | at most 13 mV | 1.044 to 10.89 (10 runs) | - | - | - | extracted layout | met |
| carrier_leakage_low | at most 13 mV | 0.1768 to 7.466 (10 runs) | - | - | - | extracted layout | met |
| startup_mismatch | at most 2000 ns | 517.5 to 662.5 (10 runs) | - | - | - | extracted layout | met |
| startup_current_mismatch | at least 3.3, at most 5.0 mA | 4.206 to 4.561 (10 runs) | - | - | - | extracted layout | met |
<!-- end of the written table -->

No row misses its limit. The model meets iip3_low with 0.20 dBm at ss_cold and 1.95 dBm at ss_hot, and agrees with the transistors' conversion gain within 0.11 to 0.34 dB at the four corners. The stretch row iip3_high is lowest at ss_cold, -6.81 dBm against -8 dBm. The LO at the output (carrier leakage) is set by the pair's offset, which the quad commutates to the LO frequency. Over the ten seeds it reaches 10.89 mV in high mode and 7.47 mV in low mode against 13 mV, and with no mismatch it stays under 0.1 mV at every corner (doc/datasheet_tables.rst). All three planted faults are caught in that run. The switch tied to VSS fails idd_change on the extracted core (116 to 157 percent). The degeneration halves drawn and written 2 um long fail iip3_low at ss_cold (-5.32 dBm against -5 dBm, a thin catch that the transistor two-tone under the same fault confirms at -5.16 dBm, doc/failures.rst). A quad gate strapped to the wrong LO net in the layout script fails LVS. The transistor two-tone (doc/linearity.rst) puts the model within 0.42 dB of the transistors' IIP3 in both modes at tt, ss_cold and ss_hot. Outside the rows, the crossings of the specification's ranges are recorded in doc/crossings.rst. There the gain step is lowest at ss, 1.62 V, 85 C with low R and C (6.36 dB on the lowest of 10 seeds) and highest at ff, 1.98 V, -40 C with high R and C (9.58 dB), and cg_high is lowest at ff, 1.62 V, 85 C with low R and C (11.74 dB, 3.26 dB under tt). The transient lengths and the check that the shorter ones give the same figures are in doc/transients.rst.

## Ports

| port | direction | level |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, -40 to 85 C |
| IFP, IFN | in | self-biased near 0.7 V, AC coupled from a 100 ohm differential source |
| LOP, LON | in | 1900 MHz square, 0.8 V peak-to-peak per side open circuit, 50 ohm per side, AC coupled on chip |
| MODE | in | CMOS level, high selects high gain |
| IREF | in | 50 uA into the pin |
| RFP, RFN | out | tank nodes at VDD, 0.5 pF load per side |

## Cells and benches

Each cell is one hand-written SPICE subcircuit under spice/, and spice/upmix.spice only connects them. The benches under bench/ are plain ngspice decks that print their figures as `name = number`. The conversion, flatness and core benches write their waveforms, and scripts/conversion.tcl and scripts/flatness.tcl take the tones from them with the DFT in scripts/tone.tcl. The core bench (bench/core.spice) drives the drawn core alone, its gates through the IF amplifier's output resistance and coupling, with upmix_bias, upmix_lobias and upmix_tank around it. Each other drawn block has a bench of its own with the rest of the mixer around it as schematic: bench/ifamp.spice reads the IF port's S11 of the extracted IF amplifier in both modes, bench/bias.spice the current of a copy of one tail (twenty tail units at 0.3 V) on the extracted bias's VTAIL, and bench/lobias.spice the quad gates' DC level and the share of the LO port's swing that reaches the gates at 1900 MHz. The loop bench (scripts/loopgain.tcl) breaks the IF amplifier's loop at the inverter inputs and measures the loop gain by Tian's double injection. The model bench (scripts/model.tcl) is described under Model. The datasheet is doc/datasheet.rst. The crossings of the specification's ranges are recorded in doc/crossings.rst, the design review's findings and their coverage in doc/design_review.rst, the length of each bench's transient in doc/transients.rst, and the failures met on the way in doc/failures.rst.

## Use

`make sim` builds the layouts, their merged extractions and the model, then runs the whole mixer's conversion bench at the typical corner (`signoff sim signoff/upmix.toml conversion --corner tt`) and prints its figures. On a fresh clone with an empty HOME it prints one line per drawn cell ("layout: upmix_bias" and so on, then "merged: ..."), the openvaf line, then seven lines of figures (the nominal run, its ten seeds, tt at the four ends of supply and temperature, and ten seeds at 1.62 V and 85 C), one line per row (`row cg_high, met ...`) and "Not a sign-off. Schematic of upmix_tank". That took 67 s of wall time on 8 cores and 6.3 CPU-minutes (commit af46d34), nearly all of it the 25 transient runs at tt. `make check` runs the unit tests (`tclsh tests/all.tcl`), builds the layouts and the model and then runs `signoff run` on every configuration in signoff/: core.toml, ifamp.toml, bias.toml and lobias.toml sign off each drawn block alone, and upmix.toml the whole mixer with every drawn block extracted. This is the test command that CI runs through .ci/run. These targets run outside CI:

| target | does |
|---|---|
| `make datasheet` | curves at tt and ss_hot, the model's two-tone sweep, the plots and the tables of doc/datasheet.rst |
| `make linearity` | transistor and model two-tone at tt, ss_cold and ss_hot, written to doc/linearity.rst |
| `make crossings` | each block's shortest bench at the crossings of bench/crossings.toml, recorded in doc/crossings.rst |
| `make layout-png` | the layout pictures of doc/ |

The project needs these tools on PATH: ngspice 45, Magic with the sky130A PDK under $PDK_ROOT, OpenVAF (`openvaf`), tclsh 8.6 with tcllib and tcltest, GNU make, and `signoff`, the sign-off command of the design flow. `make layout-png` also needs KLayout's Python module ($PYTHON_EXE), and `make datasheet` needs gnuplot, which it installs (Debian package gnuplot-nox) when it is missing. `signoff` judges every row of the specification, and the IP is signed off only when the last line of `signoff run` reads SIGNOFF PASS. SIGNOFF OPEN means that every failing item stands in signoff/pending, the list of rows not yet met and parts not yet built, which CI prints. signoff/upmix.limits.toml and signoff/core.limits.toml are unchanged copies of the locked rows, and `signoff run` checks them against the lock.
