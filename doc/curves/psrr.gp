# Supply rejection at 1 mA against frequency
set terminal pngcairo size 600,380 font ",9"
set output 'doc/curve_psrr.png'
set title "PSRR at 1 mA load (extracted core)"
set grid
set logscale x
set xlabel "frequency (Hz)"
set ylabel "PSRR (dB)"
set key top right
plot for [corner in "typ slow fast"] data.'/psrr_'.corner.'.dat' using 1:2 with lines lw 1.5 title corner
