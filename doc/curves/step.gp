# Load step at the three corners, transistors and model
set terminal pngcairo size 760,420 font ",9"
set output 'doc/curve_step.png'
corners = "typ slow fast"
set multiplot layout 1,2 title "0.1 to 5 mA and back in 200 ns, 500 pF (solid: extracted core, dashed: model)"
set grid
set ylabel "VOUT (V)"
set yrange [1.0:1.35]
set xlabel "time from the rising edge (us)"
set xrange [-0.5:4]
set key bottom right
plot for [i=1:3] data.'/step_transistors_'.word(corners,i).'.dat' using (($1-150e-6)*1e6):2 with lines lc i lw 1.5 title word(corners,i), \
     for [i=1:3] data.'/step_model_'.word(corners,i).'.dat' using (($1-150e-6)*1e6):2 with lines lc i dt 2 notitle
set xlabel "time from the falling edge (us)"
set key top right
plot for [i=1:3] data.'/step_transistors_'.word(corners,i).'.dat' using (($1-250e-6)*1e6):2 with lines lc i lw 1.5 title word(corners,i), \
     for [i=1:3] data.'/step_model_'.word(corners,i).'.dat' using (($1-250e-6)*1e6):2 with lines lc i dt 2 notitle
unset multiplot
