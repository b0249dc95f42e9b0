# cycles.png: ISLOPE over the last whole clock cycles of two grid plateaus at one corner.
# doc/plots/plots.tcl sets dir (its tables), out, shown (VOUT - VIN of each trace, V), ncycles and
# corner.
set terminal pngcairo size 640,400 noenhanced font 'DejaVu Sans,10'
set encoding utf8
set output out
set title sprintf('ISLOPE over %s clock cycles (1 MHz): extracted core, %s', ncycles, corner)
set xlabel 'Time from the rising clock edge (µs)'
set ylabel 'ISLOPE (µA)'
set grid
set key top center horizontal
set offsets 0, 0, graph 0.12, 0
set xrange [0:ncycles]
set xtics 0.5
plot for [i=1:words(shown)] sprintf('%s/cycles_%s.txt', dir, word(shown, i)) using 1:2 \
        with lines lw 1.5 lc rgb word('#0072b2 #d55e00', i) title sprintf('VOUT − VIN = %s V', word(shown, i))
