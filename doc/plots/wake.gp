set multiplot layout 3,1 margins 0.10,0.80,0.12,0.90 spacing 0,0.03 \
    title sprintf("%s: %.1f ns from the waking clock edge to valid Q", title, wake_ns)
set xrange [0:80]
set key outside right top vertical Left reverse samplen 2 font ",9"
set ytics 0.5
set yrange [-0.1:1.25]
set ylabel "V"

# PINS
set format x ""
plot data using ($1*1e9):2 with lines lw 1.2 lc rgb "#888888" title "CLK", \
     data using ($1*1e9):4 with lines lw 2 lc rgb "#c8553d" title "SLEEP", \
     data using ($1*1e9):6 with lines lw 2 lc rgb "#1f4e9c" title "WL_EN", \
     data using ($1*1e9):8 with lines lw 1.5 dt 2 lc rgb "#28ae80" title "PRE"

# SUPPLIES
plot data using ($1*1e9):10 with lines lw 2 lc rgb "#3b0f70" title "VDDA", \
     data using ($1*1e9):12 with lines lw 2 lc rgb "#e09f3e" title "VDDP"

# OUTPUTS
set format x "%g"
set xlabel "Time (ns)"
plot data using ($1*1e9):14 with lines lw 2 lc rgb "#1f4e9c" title "Q0", \
     data using ($1*1e9):16 with lines lw 2 lc rgb "#c8553d" title "Q1"

unset multiplot
