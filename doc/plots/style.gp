set terminal pngcairo size 640,420 font "DejaVu Sans,10" noenhanced
set output output
set border lw 1 lc rgb "#333333"
set tics nomirror out
set style line 100 lc rgb "#e4e4e4" lw 1 dt solid
set grid back ls 100
set key box lc rgb "#aaaaaa" opaque samplen 3 spacing 1.1 reverse Left
set palette defined (0 "#3b0f70", 1 "#2c728e", 2 "#28ae80", 3 "#e09f3e")
