set xlabel "q (V)"
set ylabel "qb (V)" offset 1,0
set key reverse Left nobox noopaque samplen 2 font ",9"
set multiplot

# READ PANEL
set lmargin at screen 0.10
set rmargin at screen 0.48
set bmargin at screen 0.31
set tmargin at screen 0.89
set key at screen 0.10, screen 0.18 left top
set title read_title
set xrange [0:read_top]
set yrange [0:read_top]
set xtics 0.2
set ytics 0.2
plot read_file using 2:4 with lines lw 2 lc rgb "#1f4e9c" title "qb(q), right inverter", \
     read_file using 8:6 with lines lw 2 lc rgb "#c8553d" title "q(qb), left inverter", \
     keyentry title sprintf("RNM %.2f mV", rnm)

# HOLD PANEL
set lmargin at screen 0.60
set rmargin at screen 0.98
set key at screen 0.60, screen 0.18 left top
set title hold_title
set xrange [0:hold_top]
set yrange [0:hold_top]
set xtics 0.1
set ytics 0.1
plot hold_file using 2:4 with lines lw 2 lc rgb "#1f4e9c" title "qb(q), right inverter", \
     hold_file using 8:6 with lines lw 2 lc rgb "#c8553d" title "q(qb), left inverter", \
     keyentry title sprintf("hold margin %.2f mV", hold_margin), \
     keyentry title sprintf("retention voltage %.1f mV", retention)

unset multiplot
