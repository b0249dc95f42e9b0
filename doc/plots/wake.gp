# wake.png: ISLOPE after EN rises, HOLD from the co-simulated wake-up sequencer, at one corner.
# doc/plots/plots.tcl sets dir (its tables), out, shown (VOUT - VIN of each trace, V), corner and
# later (the later rises of EN after a short power-down, us after the first). The wake rows judge
# every cycle that ends after each EN + 5 us.
set terminal pngcairo size 640,400 noenhanced font 'DejaVu Sans,10'
set encoding utf8
set output out
set title sprintf('ISLOPE after EN rises, and after a 300 ns power-down: extracted core, %s', corner)
set xlabel 'Time after EN rises (µs)'
set ylabel 'ISLOPE (µA)'
set grid
set key below
set autoscale xfix
set arrow 1 from 5, graph 0 to 5, graph 1 nohead dt 2 lc rgb '#555555'
set label 1 'EN + 5 µs' at 5, graph 0.95 offset 0.5, 0 font ',9'
do for [i=1:words(later)] {
    t = word(later, i) + 0.0
    set arrow (2*i) from t, graph 0 to t, graph 1 nohead dt 3 lc rgb '#999999'
    set label (2*i) 'EN again' at t, graph 0.85 offset 0.5, 0 font ',9'
    set arrow (2*i+1) from t + 5, graph 0 to t + 5, graph 1 nohead dt 2 lc rgb '#555555'
    set label (2*i+1) '+ 5 µs' at t + 5, graph 0.95 offset 0.5, 0 font ',9'
}
plot for [i=1:words(shown)] sprintf('%s/wake_%s.txt', dir, word(shown, i)) using 1:2 \
        with lines lw 1.2 lc rgb word('#0072b2 #d55e00', i) title sprintf('VOUT − VIN = %s V', word(shown, i))
