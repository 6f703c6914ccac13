fusrail fit divider: feedback divider at the regulated output
* ------------------------------------------------------------------------------
* fit_divider.sp  resistance of the feedback divider
* ------------------------------------------------------------------------------

vout out 0  1.8
xdiv out fb 0 fusrail_divider

.control
set num_threads=1
op
echo "point divider $curplot" > divider.txt
print v(out) i(vout) >> divider.txt
.endc
.end
