fusrail ea_op: EA currents and output point in the regulator
* ------------------------------------------------------------------------------
* ea_op.sp  EA currents and output point in the regulator
* ------------------------------------------------------------------------------

.param vdd=2.5 range=1 iload=0 esr=0.02 enable=1
.include cells/fusrail_core.spice
.include cells/fusrail.spice
.include benches/board.inc

vensrc   ensrc   0 {enable*vdd}
vloadctl loadctl 0 {iload}

xdut vin 0 en range trim0 trim1 trim2 trim3 vref vout pg fusrail

.control
op
let fold = @m.xdut.xopen.xcore.xea.xfolda0.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xopen.xcore.xea.xfolda1.msky130_fd_pr__pfet_g5v0d10v5[id]
let tail = @m.xdut.xopen.xcore.xea.xtail0.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xopen.xcore.xea.xtail1.msky130_fd_pr__nfet_g5v0d10v5[id]
let replica = @m.xdut.xopen.xcore.xea.xrepsrc0e.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xopen.xcore.xea.xrepsrc1.msky130_fd_pr__pfet_g5v0d10v5[id]
let driver = @m.xdut.xopen.xbuffer.xdriver.msky130_fd_pr__nfet_g5v0d10v5[id]
let fold_ua = abs(fold) * 1e6
let tail_ua = abs(tail) * 1e6
let replica_ua = abs(replica) * 1e6
let driver_ua = abs(driver) * 1e6
let supply_ua = abs(i(vin_meter)) * 1e6
echo "vout_v = $&v(vout)"
echo "eaout_v = $&v(xdut.xopen.eaout)"
echo "vrep_v = $&v(xdut.xopen.xcore.xea.vrep)"
let pass_vsg = v(vin) - v(xdut.xopen.gate)
let pass_vsd = v(vin) - v(vout)
echo "pass_vsg_v = $&pass_vsg"
echo "pass_vsd_v = $&pass_vsd"
echo "fold_ua = $&fold_ua"
echo "tail_ua = $&tail_ua"
echo "replica_ua = $&replica_ua"
echo "driver_ua = $&driver_ua"
echo "supply_ua = $&supply_ua"
.endc
.end
