# Differential S11 against frequency in both modes, from the curves bench's table at tt
tt = "build/datasheet/tt/s11.txt"

netlist = system(sprintf("sed -n '1s/^# bench curves, corner tt, netlist: //p' %s 2>/dev/null", tt))
if (strlen(netlist) == 0) {
    print "s11.gp: ", tt, " is missing or has no netlist line"
    exit status 1
}

set terminal pngcairo size 640,400 font "sans,10"
set output "doc/datasheet_s11.png"
set title sprintf("IF port S11 (100 ohm), bench curves, corner tt, netlist: %s", netlist)
set xlabel "frequency (MHz)"
set ylabel "S11 (dB)"
set xrange [10:300]
set yrange [-60:0]
set grid

# IF band and the limit over it
set object 1 rect from 50, graph 0 to 100, graph 1 fc rgb "#e8e8e8" fs solid noborder behind
set label 1 "IF band" at 75, -4 center
set arrow 1 from 50, -10 to 100, -10 nohead lw 2 lc rgb "#444444" dt 2
set label 2 "limit" at 103, -10 left
set key right bottom box opaque

plot tt using 1:2 with lines lw 2 lc rgb "#1f5fa8" title "high mode", \
     tt using 1:3 with lines lw 2 lc rgb "#c0392b" dt 2 title "low mode"
