# Model two-tone output around the upper sideband, from the model_sweep bench's table
spectrum = "build/datasheet/model/spectrum.txt"

netlist = system(sprintf("sed -n '1s/^# bench model_sweep, corner tt, netlist: //p' %s 2>/dev/null", spectrum))
if (strlen(netlist) == 0) {
    print "model_twotone.gp: ", spectrum, " is missing or has no netlist line"
    exit status 1
}

set terminal pngcairo size 640,400 font "sans,10"
set output "doc/datasheet_model_twotone.png"
set title sprintf("Model two-tone, 50 and 55 MHz at -25 dBm each\nbench model\\_sweep, corner tt, netlist: %s", netlist)
set xlabel "output frequency (MHz)"
set ylabel "differential output (dBV)"
set xrange [1927:1978]
set yrange [-120:0]
set grid
set key right top box opaque
set label 1 "IM3" at 1945, -40 center
set label 2 "IM3" at 1960, -40 center

# The modes are drawn 0.6 MHz apart so that both bars show.
plot spectrum using ($1 - 0.6):(-120):(0):($2 + 120) with vectors nohead lw 3 lc rgb "#1f5fa8" title "high mode", \
     spectrum using ($1 + 0.6):(-120):(0):($3 + 120) with vectors nohead lw 3 lc rgb "#c0392b" title "low mode"
