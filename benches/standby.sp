fusrail standby: input current with enable low
* ------------------------------------------------------------------------------
* standby.sp  input current with enable low
* ------------------------------------------------------------------------------

.param vdd=2.5 range=1 iload=0 esr=0.02 enable=0
.include cells/fusrail_core.spice
.include cells/fusrail.spice
.include benches/board.inc

vensrc   ensrc   0 {enable*vdd}
vloadctl loadctl 0 {iload}

xdut vin 0 en range trim0 trim1 trim2 trim3 vref vout pg fusrail

.control
set wr_singlescale
set wr_vecnames
save v(vout) i(vin_meter)
tran 10n 40u
wrdata standby.txt v(vout) i(vin_meter)
.endc
.end
