fusrail stability: loop gain at FB by Tian's method
* ------------------------------------------------------------------------------
* stability.sp  loop gain at FB by Tian's method
* ------------------------------------------------------------------------------

.param vdd=2.5 range=1 iload=1m esr=0.02 enable=1
.include cells/fusrail_core.spice
.include cells/fusrail.spice
.include benches/board.inc

vensrc   ensrc   0 {enable*vdd}
vloadctl loadctl 0 {iload}

xdut vin 0 en range trim0 trim1 trim2 trim3 vref vout pg fbdiv fbcore fusrail_open

* probe between the FB wire and the EA input
.param probe_v=1 probe_i=0
vprobe fbdiv fbcore dc 0 ac {probe_v}
iprobe 0     fbdiv  dc 0 ac {probe_i}

* bias monitor, a copy of the unit device
vmon monsup 0 1.5
xmon monsup xdut.nbias_core 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
op
echo "vout = $&v(vout)" > stability.op
let imon = -i(vmon)
echo "ibias = $&imon" >> stability.op

* voltage injection, then current injection
ac dec 50 1 1g
let vx_v = v(fbdiv)
let ix_v = i(vprobe)
let ea = v(xdut.eaout_core) / v(fbcore)
alterparam probe_v=0
alterparam probe_i=1
reset
ac dec 50 1 1g
let vx_i = v(fbdiv)
let ix_i = i(vprobe)

* both injections, for the loop gain by Tian's formula in the measure, and the
* EA's own gain from the voltage injection
let vv_re = real(ac1.vx_v)
let vv_im = imag(ac1.vx_v)
let iv_re = real(ac1.ix_v)
let iv_im = imag(ac1.ix_v)
let vi_re = real(vx_i)
let vi_im = imag(vx_i)
let ii_re = real(ix_i)
let ii_im = imag(ix_i)
let ea_re = real(ac1.ea)
let ea_im = imag(ac1.ea)
set wr_singlescale
set wr_vecnames
wrdata stability.txt vv_re vv_im iv_re iv_im vi_re vi_im ii_re ii_im ea_re ea_im
.endc
.end
