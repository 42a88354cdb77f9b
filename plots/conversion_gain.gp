# Conversion gain against IF frequency, from the curves bench's tables at tt and ss_hot
tt = "build/datasheet/tt/conversion_gain.txt"
hot = "build/datasheet/ss_hot/conversion_gain.txt"

# the netlist of each table, from its first line
netlist(file) = system(sprintf("sed -n '1s/^# bench curves, corner [a-z_]*, netlist: //p' %s 2>/dev/null", file))
netlist_tt = netlist(tt)
netlist_hot = netlist(hot)
if (strlen(netlist_tt) == 0 || strlen(netlist_hot) == 0) {
    print "conversion_gain.gp: a table is missing or has no netlist line: ", tt, " ", hot
    exit status 1
}
if (netlist_tt ne netlist_hot) {
    print "conversion_gain.gp: the tables come from different netlists"
    exit status 1
}

set terminal pngcairo size 640,400 font "sans,10"
set output "doc/datasheet_conversion_gain.png"
set title sprintf("Conversion gain, bench curves, corners tt and ss\\_hot, netlist: %s", netlist_tt)
set xlabel "IF frequency (MHz)"
set ylabel "conversion gain (dB)"
set xrange [45:105]
set yrange [0:20]
set grid
set key right center box opaque
set style line 1 lc rgb "#1f5fa8" lw 2 pt 7 ps 0.8
set style line 2 lc rgb "#1f5fa8" lw 2 pt 5 ps 0.8 dt 2
set style line 3 lc rgb "#c0392b" lw 2 pt 7 ps 0.8
set style line 4 lc rgb "#c0392b" lw 2 pt 5 ps 0.8 dt 2

plot tt using 1:2 with linespoints ls 1 title "high mode, tt", \
     hot using 1:2 with linespoints ls 3 title "high mode, ss\\_hot", \
     tt using 1:3 with linespoints ls 2 title "low mode, tt", \
     hot using 1:3 with linespoints ls 4 title "low mode, ss\\_hot"
