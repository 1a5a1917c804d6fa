set datafile separator comma
set datafile columnheaders

set xlabel "Cell leakage at ff_hot, 0.66 V (nA)"
set ylabel "RNM mean − 3σ at fs_hot (mV)"
set cblabel "Read current at ss_cold (µA)"
set xrange [0.8:2.4]
set yrange [80:150]
set cbtics 5
set key bottom right

plot data using "leak_na":"rnm_m3s":"i_read_ua" with points pt 7 ps 1.1 lc palette notitle, \
     keyentry with points pt 7 ps 1.1 lc rgb "#555555" title "front point", \
     limit with lines dt 2 lw 1.5 lc rgb "black" title sprintf("limit, %g mV", limit), \
     data using (column("index") == chosen ? column("leak_na") : NaN):"rnm_m3s" \
          with points pt 6 ps 2.2 lw 1.5 lc rgb "black" notitle, \
     data using (column("index") == chosen ? column("leak_na") : NaN):"rnm_m3s":("chosen") \
          with labels left offset char 1.6,-0.9 notitle
