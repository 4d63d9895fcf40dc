# Datasheet curves from the last make curves (build/curves).
# Run from the project root: gnuplot doc/plots/curves.gp

runs = 'build/curves'
corners = 'tt slow_cold fast_hot fs_cold sf_hot'
set terminal pngcairo size 640,400 font ',10' noenhanced
set grid
set key outside right

# VREF AGAINST SUPPLY
set output 'doc/plots/vref_supply.png'
set title 'VREF change from its value at 1.4 V (supply_sweep bench, extracted reference)'
set xlabel 'supply (V)'
set ylabel 'VREF change (uV)'
set xrange [1.38:1.97]
plot for [corner in corners] sprintf('%s/supply_sweep.%s.dat', runs, corner) \
    using 1:($4 * 1e3) with linespoints title corner

# SUPPLY REJECTION AGAINST FREQUENCY
set output 'doc/plots/psrr_frequency.png'
set title 'Supply rejection at 1.4 V (psrr_sweep bench, extracted reference)'
set xlabel 'frequency (Hz)'
set ylabel 'VREF ripple over supply ripple (dB)'
set logscale x
set format x '%.0s%c'
set xrange [30:50000]
set yrange [-70:-10]
plot for [corner in corners] sprintf('%s/psrr_sweep.%s.dat', runs, corner) \
    using 1:2 with linespoints title corner, \
    -45 with lines dashtype 2 linecolor 'black' title 'limit at 100 Hz'
