* ------------------------------------------------------------------------------
* board.inc  supply, reference, output network and load of every bench
* ------------------------------------------------------------------------------

.include benches/supply.inc

* pad, bond wire and off-chip capacitor
rpad      vout    pad    0.2
cpad      pad     0      1.5p
lbond     pad     capn   2n
resr      capn    capp   {esr}
cext      capp    0      100n

* on-chip load
* The load current folds back below 0.2 V, so that a disabled output is not driven negative.
bload     vout    0      i = v(loadctl) * min(1, max(v(vout), 0) / 0.2)
cfrontend vout    0      50p

* power-good input of the logic it drives
cpg       pg      0      1p
