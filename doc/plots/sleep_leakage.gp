set xlabel "Temperature (°C)"
set ylabel "Sleep leakage of the macro (nA)"
set logscale y
set xrange [-50:95]
set yrange [1:1000]
set xtics 20
set format y "%g"
set key top left

plot data using 2:(strcol(1) eq "ff" ? $3 : NaN) with linespoints pt 7 ps 1.1 lw 2 lc rgb "#c8553d" \
          title "ff process, 1.32 V", \
     data using 2:(strcol(1) eq "tt" ? $3 : NaN) with linespoints pt 5 ps 1.0 lw 2 lc rgb "#1f4e9c" \
          title "tt process, 1.32 V", \
     limit with lines dt 2 lw 1.5 lc rgb "black" title sprintf("limit, %g nA", limit)
