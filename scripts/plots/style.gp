# ------------------------------------------------------------------------------
# style.gp  terminal, lines and footnote of every plot
# ------------------------------------------------------------------------------

set terminal pngcairo size 640,400 font "sans,9" enhanced
set output out
set encoding utf8

set grid lc rgb "#e0e0e0"
set key box opaque samplen 2 spacing 1.1 noenhanced
set bmargin 5

# corners in the order tt, ss_cold, ff_hot, then the model and the limits
set linetype 1 lc rgb "#1f5fa8" lw 1.5
set linetype 2 lc rgb "#2a8c3a" lw 1.5
set linetype 3 lc rgb "#c0392b" lw 1.5
set linetype 4 lc rgb "#000000" lw 1.5 dt 2
set linetype 5 lc rgb "#707070" lw 1.2 dt 2

# command that made the data
set label 100 command at screen 0.01, screen 0.025 font "sans,7" tc rgb "#404040" noenhanced
