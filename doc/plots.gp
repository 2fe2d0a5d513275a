# Plots for the datasheet at tt, from a sign-off run's bench files and from
# doc/supply_sweep.txt:
#   gnuplot -e "run='build/signoff/hazel_column/spec'" doc/plots.gp
set terminal pngcairo size 640,400 font ",10"
set grid

set output 'doc/closed_loop.png'
set title 'Closed-loop response, column to OUT, tt (probed core, other blocks extracted)'
set logscale x
set xlabel 'frequency (Hz)'
set ylabel 'gain (dB)'
set xrange [1e5:1e8]
set yrange [-20:25]
plot run.'/stab/tt/closed_g8.txt' using 1:2 with lines lw 2 title 'gain 8, code 3', \
     run.'/stab/tt/closed_g2.txt' using 1:2 with lines lw 2 title 'gain 2, code 1'

set output 'doc/settling.png'
set title 'Gain-8 output step after a 0.5 V and a 2.5 V previous sample, tt (every block extracted)'
unset logscale x
set xlabel 'time from the start of P2 (us)'
set ylabel 'OUT (V)'
set xrange [-0.1:1.6]
set yrange [0.3:2.7]
plot run.'/settle/tt/settle_out.txt' using (($1 - step2) * 1e6):2 with lines lw 2 title 'after 0.5 V', \
     run.'/settle/tt/settle_out.txt' using (($1 - step4) * 1e6):2 with lines lw 2 title 'after 2.5 V'

# missing or cut inputs stop the script, as gnuplot only warns of them
set autoscale
undefine STATS_*
stats 'doc/supply_sweep.txt' using 1:2 nooutput
if (!exists('STATS_records') || STATS_records < 5) {
    print 'supply_shift.png: doc/supply_sweep.txt is missing or has fewer than 5 levels'
    exit status 1
}
set output 'doc/supply_shift.png'
set title 'Gain-8 held output shift from its value at VDD = 3.0 V, tt (every block extracted)'
set xlabel 'VDD (V)'
set ylabel 'shift (mV)'
set xrange [2.95:3.65]
set autoscale y
set key bottom left
plot 'doc/supply_sweep.txt' using 1:2 with linespoints lw 2 pt 7 title 'fixed column signal', \
     'doc/supply_sweep.txt' using 1:3 with linespoints lw 2 pt 6 title 'as run'

do for [name in 'ramp8 ramp2'] {
    set autoscale
    undefine STATS_*
    stats run.'/model/tt/'.name.'.txt' using 2:3 nooutput
    if (!exists('STATS_records') || STATS_records != 256) {
        print 'ramp_inl.png: '.name.'.txt is missing or has not 256 rows'
        exit status 1
    }
}
set output 'doc/ramp_inl.png'
set title '256-step ramp INL from the real-number model at tt'
set xlabel 'held output (V)'
set ylabel 'deviation from best-fit line (% of full scale)'
set xrange [0.4:2.6]
set autoscale y
set key top right
plot run.'/model/tt/ramp8.txt' using 2:3 with lines lw 2 title 'gain 8', \
     run.'/model/tt/ramp2.txt' using 2:3 with lines lw 2 title 'gain 2'
