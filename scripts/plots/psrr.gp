# ------------------------------------------------------------------------------
# psrr.gp  supply rejection at three corners
# ------------------------------------------------------------------------------

load "scripts/plots/style.gp"

set title "PSRR, high range, 10 mA, 2.5 V input (".source.")" noenhanced
set logscale x
set format x "10^{%L}"
set xlabel "frequency (Hz)"
set ylabel "PSRR (dB)"
set key bottom left

plot for [i=1:words(corners)] sprintf("%s/psrr_%s.dat", data, word(corners, i)) \
         using 1:2 with lines lt i title word(corners, i)
