set datafile separator comma
set datafile columnheaders

set xlabel "Offset sigma at tt (mV)"
set ylabel "Delay from SAE to Q at ss_cold (ns)"
set cblabel "Energy per decision at tt (fJ)"
set xrange [0:50]
set yrange [0.45:0.9]
set format y "%.2f"
set key bottom left
set arrow from budget, graph 0 to budget, graph 1 nohead dt 2 lw 1.5 lc rgb "black" back

plot data using "sigma_mv":"t_sa_ns":"e_sa_fj" with points pt 7 ps 1.1 lc palette notitle, \
     keyentry with points pt 7 ps 1.1 lc rgb "#555555" title "front point", \
     keyentry with lines dt 2 lw 1.5 lc rgb "black" title sprintf("offset budget, %g mV", budget), \
     data using (column("index") == chosen ? column("sigma_mv") : NaN):"t_sa_ns" \
          with points pt 6 ps 2.2 lw 1.5 lc rgb "black" notitle, \
     data using (column("index") == chosen ? column("sigma_mv") : NaN):"t_sa_ns":("chosen") \
          with labels left offset char 1.6,-0.9 notitle
