# ------------------------------------------------------------------------------
# accuracy.gp  output error of every mismatch sample
# ------------------------------------------------------------------------------

load "scripts/plots/style.gp"

limit = 1.5
set title "Output error at 2.2 V input and 10 mA, ".samples." mismatch samples, limit ±1.5 % (".source.")" noenhanced
set xrange [0:samples + 1]
set yrange [-2:2]
set xtics 1, 1, samples
set xlabel "sample"
set ylabel "error from 1.8 V (%)"
set key outside right top vertical

plot for [i=1:words(corners)] sprintf("%s/accuracy_%s.dat", data, word(corners, i)) \
         using ($1 + 0.2 * (i - 2)):2 with points lt i pt 7 ps 0.8 title word(corners, i), \
     limit with lines lt 5 title "limit", \
     -limit with lines lt 5 notitle
