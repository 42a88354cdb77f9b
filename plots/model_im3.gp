# Model fundamental and IM3 against input level with the intercepts, from the model_sweep bench's tables
levels = "build/datasheet/model/levels.txt"
intercepts = "build/datasheet/model/intercepts.txt"

netlist = system(sprintf("sed -n '1s/^# bench model_sweep, corner tt, netlist: //p' %s 2>/dev/null", levels))
if (strlen(netlist) == 0) {
    print "model_im3.gp: ", levels, " is missing or has no netlist line"
    exit status 1
}

# intercepts, and the fundamental at -25 dBm (the third row), which the lines start from
stats intercepts using 1 nooutput
iip3_high = STATS_min
stats intercepts using 2 nooutput
iip3_low = STATS_min
stats levels every ::2::2 using 1 nooutput
reference = STATS_min
stats levels every ::2::2 using 2 nooutput
fundamental_high = STATS_min
stats levels every ::2::2 using 4 nooutput
fundamental_low = STATS_min

# slope 1 through the reference point, slope 3 meeting it at the intercept
line1(p, f) = f + (p - reference)
line3(p, f, iip3) = line1(iip3, f) + 3 * (p - iip3)

set terminal pngcairo size 640,400 font "sans,10"
set output "doc/datasheet_model_im3.png"
set title sprintf("Model fundamental and IM3 per tone\nbench model\\_sweep, corner tt, netlist: %s", netlist)
set xlabel "input per tone, available from 100 ohm (dBm)"
set ylabel "differential output per tone (dBV)"
set xrange [-40:5]
set yrange [-120:10]
set grid
set key left top box opaque
set arrow 1 from iip3_high, -120 to iip3_high, line1(iip3_high, fundamental_high) nohead dt 3 lc rgb "#1f5fa8"
set arrow 2 from iip3_low, -120 to iip3_low, line1(iip3_low, fundamental_low) nohead dt 3 lc rgb "#c0392b"
set label 1 sprintf("IIP3 %.1f dBm", iip3_high) at iip3_high - 1, -105 right tc rgb "#1f5fa8"
set label 2 sprintf("IIP3 %.1f dBm", iip3_low) at iip3_low - 1, -112 right tc rgb "#c0392b"

plot levels using 1:2 with points pt 7 lc rgb "#1f5fa8" title "high mode, fundamental", \
     levels using 1:3 with points pt 5 lc rgb "#1f5fa8" title "high mode, IM3", \
     levels using 1:4 with points pt 7 lc rgb "#c0392b" title "low mode, fundamental", \
     levels using 1:5 with points pt 5 lc rgb "#c0392b" title "low mode, IM3", \
     [p = -40:iip3_high + 3] line1(p, fundamental_high) with lines lc rgb "#1f5fa8" notitle, \
     [p = -40:iip3_high + 3] line3(p, fundamental_high, iip3_high) with lines dt 2 lc rgb "#1f5fa8" notitle, \
     [p = -40:iip3_low + 3] line1(p, fundamental_low) with lines lc rgb "#c0392b" notitle, \
     [p = -40:iip3_low + 3] line3(p, fundamental_low, iip3_low) with lines dt 2 lc rgb "#c0392b" notitle
