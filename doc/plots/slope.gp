# slope.png: the slope of ISLOPE against VOUT - VIN at each corner, the grid's points and their
# least-squares lines over the linearity span. doc/plots/plots.tcl sets dir (its tables), out,
# corners and colours.
set terminal pngcairo size 640,400 noenhanced font 'DejaVu Sans,10'
set encoding utf8
set output out
set title sprintf('Slope of ISLOPE against VOUT − VIN: extracted core, %d corners', words(corners))
set xlabel 'VOUT − VIN (V)'
set ylabel 'Slope of ISLOPE (µA/µs)'
set grid
set key top left
set xrange [0.4:2.4]
set yrange [0:*]
set label 1 'points: grid plateaus (measured cycle)   lines: least-squares fit' at graph 0.98, graph 0.05 right font ',9'
plot for [i=1:words(corners)] sprintf('%s/slope_%s.txt', dir, word(corners, i)) using 1:2 \
        with points pt 7 ps 0.8 lc rgb word(colours, i) title word(corners, i), \
     for [i=1:words(corners)] sprintf('%s/slope_fit_%s.txt', dir, word(corners, i)) using 1:2 \
        with lines lw 1.2 lc rgb word(colours, i) notitle
