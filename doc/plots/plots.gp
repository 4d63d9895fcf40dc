# Plots for the README from the last signoff run (build/signoff/nestar/spec).
# Run from the project root: gnuplot doc/plots/plots.gp

runs = 'build/signoff/nestar/spec'
corners = 'tt slow_cold fast_hot fs_cold sf_hot'
set terminal pngcairo size 640,400 font ',10' noenhanced
set grid
set key outside right

# VREF AGAINST TEMPERATURE
set output 'doc/plots/vref_temperature.png'
set title 'VREF against temperature at 1.8 V (tc bench, extracted reference)'
set xlabel 'temperature (°C)'
set ylabel 'VREF (mV)'
set yrange [520:660]
plot for [corner in corners] sprintf('%s/tc/%s_vdd_1.8/tc.dat', runs, corner) \
    using 1:($2 * 1e3) every ::1 with linespoints title corner

# START-UP
set output 'doc/plots/startup.png'
set title 'VREF after a 100 us supply ramp (startup bench, extracted reference)'
set xlabel 'time (ms)'
set ylabel 'VREF (mV)'
set xrange [0:2]
set yrange [0:700]
plot for [corner in corners] sprintf('%s/startup/%s/startup.dat', runs, corner) \
    using ($1 * 1e3):($2 * 1e3) every ::1 with lines title corner
