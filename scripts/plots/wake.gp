# ------------------------------------------------------------------------------
# wake.gp  wake-up at three corners against the model
# ------------------------------------------------------------------------------

load "scripts/plots/style.gp"
set label 101 "model: ".model_command at screen 0.01, screen 0.055 font "sans,7" tc rgb "#404040" noenhanced

set multiplot layout 2,1 margins 0.1, 0.97, 0.2, 0.91 spacing 0.04 \
    title "Wake-up from EN, high range, 1 mA (".source." and model)" noenhanced
set xrange [-1:20]
set key top left font "sans,8"

# output
set format x ""
set ylabel "VOUT (V)"
set yrange [-0.1:2.1]
set ytics 0.5
plot for [i=1:words(corners)] sprintf("%s/wake_%s.dat", data, word(corners, i)) \
         using 1:2 with lines lt i title word(corners, i), \
     data."/wake_model.dat" using 1:2 with lines lt 4 title "model, tt"

# input current
unset label 100
unset label 101
set format x "%g"
set xlabel "time from EN (us)"
set ylabel "input current (mA)"
set yrange [*:*]
set ytics auto
unset key
plot for [i=1:words(corners)] sprintf("%s/wake_%s.dat", data, word(corners, i)) \
         using 1:3 with lines lt i notitle, \
     data."/wake_model.dat" using 1:3 with lines lt 4 notitle
unset multiplot
