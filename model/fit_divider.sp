fusrail fit divider: feedback divider at the regulated output
* ------------------------------------------------------------------------------
* fit_divider.sp  resistance of the feedback divider
* ------------------------------------------------------------------------------

* trim lines at code 0000, from a 2.5 V input
vout   out    0 1.8
vshort short8 0 2.5
xdiv out fb pgrise pgfall 0 0 0 short8 0 fusrail_divider

.control
set num_threads=1
op
echo "point divider $curplot" > divider.txt
print v(out) i(vout) >> divider.txt
.endc
.end
