# Image rejection of the I/Q pair from the iq_curves bench's tables; writes doc/datasheet_iq_image_rejection.png
# make iq-curves passes the run's folder as folder
if (!exists("folder")) folder = "build/signoff/iq_curves/spec/iq_curves/tt"
by_error = folder . "/irr_error.txt"
by_frequency = folder . "/irr_frequency.txt"

# the run of each table, from its heading
heading(file) = system(sprintf("sed -n '1s/^# bench iq_curves, corner tt, netlist: //p;2s/^# design of //p' %s 2>/dev/null | tr '\\n' '|'", file))
run_error = heading(by_error)
run_frequency = heading(by_frequency)
if (strlen(run_error) == 0 || strstrt(run_error, "|") == strlen(run_error)) {
    print "iq_image_rejection.gp: ", by_error, " is missing or has no netlist and design lines"
    exit status 1
}
if (run_error ne run_frequency) {
    print "iq_image_rejection.gp: ", by_frequency, " is missing or comes from another run than ", by_error
    exit status 1
}
netlist = run_error[1:strstrt(run_error, "|") - 1]
design = run_error[strstrt(run_error, "|") + 1:strlen(run_error) - 1]

set terminal pngcairo size 880,360 font "sans,9"
set output "doc/datasheet_iq_image_rejection.png"
set multiplot layout 1,2 title sprintf("upmix_iq image rejection, bench iq_curves, corner tt, design of %s\nnetlist: %s", design, netlist) noenhanced
set grid
set ylabel "image rejection (dB)"
set yrange [20:90]
set key right top box opaque
set style line 1 lc rgb "#1f5fa8" lw 2 pt 7 ps 0.8
set style line 2 lc rgb "#c0392b" lw 2 pt 5 ps 0.8 dt 2
set style line 3 lc rgb "#444444" lw 1.5 dt 3

# against LO quadrature error
set title "against LO quadrature error, IF 50 MHz"
set xlabel "LO quadrature error (degrees)"
set xrange [0:5]
set samples 200
ideal(x) = 10 * log10((1 + cos(x * pi / 180)) / (1 - cos(x * pi / 180)))
plot by_error using 1:2 with linespoints ls 1 title "high mode", \
     by_error using 1:3 with linespoints ls 2 title "low mode", \
     [0.2:5] ideal(x) with lines ls 3 title "pure phase error"

# against IF frequency
set title "against IF frequency, ideal quadrature"
set xlabel "IF frequency (MHz)"
set xrange [45:105]
set key right bottom
plot by_frequency using 1:2 with linespoints ls 1 title "high mode", \
     by_frequency using 1:3 with linespoints ls 2 title "low mode"

unset multiplot
