set xlabel "corner"
set ylabel "read access, clock edge to last Q bit (ns)"
set yrange [0:5.5]
set xrange [-0.6:4.6]
set style data histograms
set style histogram clustered gap 1
set style fill solid 0.85 border -1
set boxwidth 0.25
set key top right opaque
set arrow from -0.6,5 to 4.6,5 nohead lw 2 dt 2 lc rgb "#c8553d"
set label "limit 5 ns" at -0.5,5.2 textcolor rgb "#c8553d"
plot data using ($1-0.27):3:(0.25) with boxes lc rgb "#9bb7d4" title "blocks extracted", \
     data using 1:4:(0.25):xtic(2) with boxes lc rgb "#1f4e9c" title "flat extracted macro", \
     data using ($1+0.27):5:(0.25) with boxes lc rgb "#e09f3e" title "model"
