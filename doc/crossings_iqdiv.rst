Crossings of the pair on its divider
====================================

The divider's own benches and the pair's conversion bench were run once at
the six crossings of bench/crossing_corners.toml, with upmix_iqdivcore,
upmix_ifamp and upmix_bias extracted (merged fingers, capacitance only) and
upmix_iqtank schematic, with the ``signoff sim`` runs of bench/crossings_iqdiv.toml
that ``make crossings-iqdiv`` makes (there with -j 6), on a22c115, whose cells
are those of the CI run named in the README. No mismatch was simulated. The figures below were typed from that
run's printout. Every figure meets the limit of its row in
signoff/iqdivcore.toml or signoff/upmix_iqdiv.toml, which hold them at the
four locked corners alone.

=================  ==========  =======  ========  ==========  ==========  =========  =====
crossing           quadrature  SSB      step      IRR, high   IRR, low    power      lag
                   error       gain                                                  after
                                                                                     ramp
=================  ==========  =======  ========  ==========  ==========  =========  =====
ss_cold_hv         0.018 deg   23.07    9.30 dB   59.11 dB    58.71 dB    24.49 mW   90.66
ss_cold_lowrc      0.048 deg   19.46    7.33 dB   53.27 dB    52.89 dB    21.35 mW   90.17
ss_hot_lowrc       0.287 deg   14.01    6.46 dB   59.84 dB    59.36 dB    23.20 mW   90.69
ff_hot_lv          0.040 deg   15.93    6.80 dB   54.74 dB    54.44 dB    23.31 mW   90.40
ff_hot_lv_highrc   0.005 deg   18.47    8.16 dB   60.74 dB    60.39 dB    20.48 mW   90.61
ff_cold_highrc     0.040 deg   22.77    9.51 dB   59.06 dB    58.71 dB    24.51 mW   90.55
=================  ==========  =======  ========  ==========  ==========  =========  =====

The quadrature error is that of bench/iqdivcore.spice at the quad gates,
the single-sideband gain (dB, high mode), the step, the image rejection and
the power come from bench/iqdiv_conversion.spice, and the lag is Q's lag
behind I in degrees in the count window of bench/iqdiv_division.spice, 40 I
periods from the end of the 1 us supply ramp. The division benches counted
80 LO2 cycles to 40 I and 40 Q cycles with I leading Q at every crossing,
with LO2 running from the start and with LO2 starting 1 us late (lag 90.21
to 90.89 degrees there). The carrier leakage with no mismatch stays at or
under -65.2 dBc in high mode and -59.1 dBc in low mode.

The gain step is lowest at ss, 1.62 V, 85 C with low R and C, 6.46 dB, as it
is for upmix and upmix_iq (doc/crossings.rst), and the quadrature error is
largest there too, 0.29 degree against the 1 degree of its row. The power
reaches 24.51 mW at ff, 1.98 V, -40 C with high R and C, under the 25 mW that
the power row holds at tt. The divider's swing bench (bench/lodiv.spice) was
not run at the crossings, because its configuration lists the divider alone
and a crossing run lists the parent. Its lowest swing at the locked corners
is 0.566 V at ff_cold, whose low R sets the swing, and the crossings with
low R (ss_cold_lowrc, ss_hot_lowrc, ff_hot_lv) keep their gain and rejection.
