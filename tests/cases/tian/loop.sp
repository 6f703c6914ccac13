ideal loop with a known loop gain, for the Tian probe
* ------------------------------------------------------------------------------
* loop.sp  ideal loop with a known loop gain
* ------------------------------------------------------------------------------
* The divider loads the amplifier and the amplifier input loads the divider,
* so the probe sees current in both directions. tian_test.tcl holds the same
* values and the loop gain they give.

.param gm=1m rout=1meg cout=159p
.param probe_v=1 probe_i=0

* inverting transconductor
gamp  0   out  0 inm {gm}
rout  out 0    {rout}
cout  out 0    {cout}

* divider and amplifier input
rtop  out  fb  200k
rbot  fb   0   100k
rin   inm  0   100k

* probe, as in the stability bench
vprobe fb  inm dc 0 ac {probe_v}
iprobe 0   fb  dc 0 ac {probe_i}

.control
ac dec 10 10 100meg
let vx_v = v(fb)
let ix_v = i(vprobe)
alterparam probe_v=0
alterparam probe_i=1
reset
ac dec 10 10 100meg
let vx_i = v(fb)
let ix_i = i(vprobe)
let vv_re = real(ac1.vx_v)
let vv_im = imag(ac1.vx_v)
let iv_re = real(ac1.ix_v)
let iv_im = imag(ac1.ix_v)
let vi_re = real(vx_i)
let vi_im = imag(vx_i)
let ii_re = real(ix_i)
let ii_im = imag(ix_i)
set wr_singlescale
set wr_vecnames
wrdata loop.txt vv_re vv_im iv_re iv_im vi_re vi_im ii_re ii_im
.endc
.end
