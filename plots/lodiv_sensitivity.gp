# Sensitivity curve of the LO divider from the table of scripts/lodiv_sensitivity.tcl; writes doc/lodiv_sensitivity.png
# make lodiv-sensitivity passes the table and the corners
if (!exists("table")) table = "build/records/lodiv-sensitivity/lodiv_sensitivity.txt"
if (!exists("corners")) corners = "tt ss_cold"

# the run, from the table's heading
heading = system(sprintf("sed -n '1s/^# bench lodiv_sensitivity, corners [^,]*, netlist: //p;2s/^# design of //p' %s 2>/dev/null | tr '\\n' '|'", table))
if (strlen(heading) == 0 || strstrt(heading, "|") == strlen(heading)) {
    print "lodiv_sensitivity.gp: ", table, " is missing or has no netlist and design lines"
    exit status 1
}
netlist = heading[1:strstrt(heading, "|") - 1]
design = heading[strstrt(heading, "|") + 1:strlen(heading) - 1]

set terminal pngcairo size 640,400 font "sans,9" noenhanced
set output "doc/lodiv_sensitivity.png"
set title sprintf("upmix_lodiv sensitivity, bench lodiv_sensitivity, design of %s\nnetlist: %s", design, netlist) noenhanced
set grid
set xlabel "LO2 frequency (GHz)"
set ylabel "least LO2 drive that divides (V peak-to-peak each side)"
set xrange [0.8:6.2]
set logscale y
set yrange [0.01:2]
set key left top box opaque
set datafile missing "NaN"
set style line 1 lc rgb "#1f5fa8" lw 2 pt 7 ps 0.8
set style line 2 lc rgb "#c0392b" lw 2 pt 5 ps 0.8 dt 2
set style line 3 lc rgb "#444444" lw 1.5 dt 3

# the LO2 port's nominal drive at 3800 MHz, and 6 dB under it
set arrow from 3.8, graph 0 to 3.8, graph 1 nohead ls 3
set label "nominal 0.8 V at 3.8 GHz" at 3.9, 0.9 left
set label "6 dB under nominal" at 3.9, 0.45 left
plot for [index = 1:words(corners)] table using 1:(column(index + 1)) with linespoints ls index title word(corners, index), \
     0.8 with lines ls 3 notitle, \
     0.4 with lines ls 3 notitle
