# Twenty load edges at 1 us period
set terminal pngcairo size 600,380 font ",9"
set output 'doc/curve_train.png'
set title "Train of 0.1 to 5 mA edges at 1 us period (extracted core)"
set grid
set xlabel "time (us)"
set ylabel "VOUT (V)"
set xrange [145:182]
set key bottom right
plot for [corner in "typ slow fast"] data.'/train_'.corner.'.dat' using ($1*1e6):2 with lines lw 1.2 title corner
