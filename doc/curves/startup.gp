# Start-up on a 10 us VIN ramp at 1 mA
set terminal pngcairo size 600,380 font ",9"
set output 'doc/curve_startup.png'
set title "Start-up, VIN ramped from 0 in 10 us, 1 mA load (extracted core)"
set grid
set xlabel "time (us)"
set ylabel "V"
set xrange [0:60]
set key bottom right
plot for [corner in "typ slow fast"] data.'/startup_'.corner.'.dat' using ($1*1e6):4 with lines lw 1.5 title 'VOUT '.corner, \
     data.'/startup_typ.dat' using ($1*1e6):2 with lines dt 3 lc rgb "gray40" title 'VIN typ'
