# ------------------------------------------------------------------------------
# load_step.gp  load step at three corners
# ------------------------------------------------------------------------------

load "scripts/plots/style.gp"

set title "Load step from 0.1 to 10 mA in 1 us, high range, 2.5 V input (".source.")" noenhanced
set xrange [-2:10]
set xlabel "time from the step (us)"
set ylabel "VOUT (V)"
set y2label "load (mA)"
set ytics nomirror
set y2tics
set y2range [0:40]
set key top right

plot for [i=1:words(corners)] sprintf("%s/load_step_%s.dat", data, word(corners, i)) \
         using 1:2 with lines lt i title word(corners, i), \
     sprintf("%s/load_step_%s.dat", data, word(corners, 1)) \
         using 1:3 axes x1y2 with lines lt 5 title "load"
