# Plots for the datasheet from a sign-off run's bench files, at tt:
#   gnuplot -e "run='build/signoff/hazel_column/spec'" doc/plots.gp
set terminal pngcairo size 640,400 font ",10"
set grid

set output 'doc/closed_loop.png'
set title 'Closed-loop response, column to OUT, tt (leaf schematics, extracted loads)'
set logscale x
set xlabel 'frequency (Hz)'
set ylabel 'gain (dB)'
set xrange [1e5:1e8]
set yrange [-20:25]
plot run.'/stab/tt/closed_g8.txt' using 1:2 with lines lw 2 title 'gain 8, code 2', \
     run.'/stab/tt/closed_g2.txt' using 1:2 with lines lw 2 title 'gain 2, code 0'

set output 'doc/settling.png'
set title 'Gain-8 output step after a 0.5 V and a 2.5 V previous sample, tt (core extracted)'
unset logscale x
set xlabel 'time from the start of P2 (us)'
set ylabel 'OUT (V)'
set xrange [-0.1:1.6]
set yrange [0.3:2.7]
plot run.'/settle/tt/settle_out.txt' using (($1 - step2) * 1e6):2 with lines lw 2 title 'after 0.5 V', \
     run.'/settle/tt/settle_out.txt' using (($1 - step4) * 1e6):2 with lines lw 2 title 'after 2.5 V'
