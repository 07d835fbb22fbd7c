# Loop gain and phase at the three loads
set terminal pngcairo size 600,520 font ",9"
set output 'doc/curve_loop.png'
loads = "10u 1m 5m"
names = "10uA 1mA 5mA"
set multiplot layout 2,1 title "Loop gain at typical, broken between the driver and the pass gate (extracted core)"
set grid
set logscale x
set xrange [10:1e8]
set ylabel "|T| (dB)"
set format x ""
set key top right
plot for [i=1:3] data.'/loop_typ_'.word(loads,i).'.dat' using 1:2 with lines lc i lw 1.5 title word(names,i)
set format x "%g"
set xlabel "frequency (Hz)"
set ylabel "phase of T (deg)"
set yrange [-270:0]
set ytics 45
plot for [i=1:3] data.'/loop_typ_'.word(loads,i).'.dat' using 1:3 with lines lc i lw 1.5 notitle
unset multiplot
