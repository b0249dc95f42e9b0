# servo_pm.png: the servo loop's phase margin at its operating points, a line per corner, with
# the specification's 45 deg limit. doc/plots/plots.tcl sets dir (its tables), out, corners and
# colours.
set terminal pngcairo size 640,400 noenhanced font 'DejaVu Sans,10'
set encoding utf8
set output out
set title sprintf('Servo loop phase margin: extracted core, %d corners', words(corners))
set xlabel 'VOUT − VIN (V)'
set ylabel 'Phase margin (°)'
set grid
set key bottom right horizontal maxrows 2 opaque
set xrange [0:2.5]
set yrange [0:*]
plot for [i=1:words(corners)] sprintf('%s/servo_pm_%s.txt', dir, word(corners, i)) using 1:2 \
        with linespoints pt 7 ps 0.8 lw 1.2 lc rgb word(colours, i) title word(corners, i), \
     45 with lines dt 2 lw 1.5 lc rgb '#cc0000' title '45° limit'
