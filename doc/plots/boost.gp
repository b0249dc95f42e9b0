# boost.png: the boost loop's inductor current on the real-number model, with compensation above
# and without below, on one current scale. doc/plots/plots.tcl sets dir (its tables), out and
# corner (of the model's parameters).
set terminal pngcairo size 640,400 noenhanced font 'DejaVu Sans,10'
set encoding utf8
set output out
stats dir.'/boost_comp.txt' using 1:2 nooutput name 'C'
stats dir.'/boost_nocomp.txt' using 1:2 nooutput name 'N'
lo = C_min_y < N_min_y ? C_min_y : N_min_y
hi = C_max_y > N_max_y ? C_max_y : N_max_y
span = hi - lo
set xrange [(C_min_x < N_min_x ? C_min_x : N_min_x):(C_max_x > N_max_x ? C_max_x : N_max_x)]
set yrange [lo - 0.05 * span:hi + 0.35 * span]  # headroom for the key
# at most 5 tics a panel, on a 1-2-5 step
r = 1.4 * span
t = 10**floor(log10(r / 5.0))
step = r / t <= 5 ? t : r / (2 * t) <= 5 ? 2 * t : r / (5 * t) <= 5 ? 5 * t : 10 * t
set ytics step
set grid
set key top left opaque box
set ylabel 'IL (mA)'
set multiplot layout 2,1 margins 0.12, 0.97, 0.12, 0.9 spacing 0, 0.05 \
    title sprintf('Boost inductor current, with and without compensation: model, %s', corner)
set format x ''
plot dir.'/boost_comp.txt' using 1:2 with lines lw 1.2 lc rgb '#0072b2' title 'with compensation'
set format x '%g'
set xlabel 'Time (µs)'
plot dir.'/boost_nocomp.txt' using 1:2 with lines lw 1.2 lc rgb '#d55e00' title 'without compensation'
unset multiplot
