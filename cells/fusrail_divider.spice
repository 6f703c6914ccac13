* ------------------------------------------------------------------------------
* fusrail_divider.spice  2/3 feedback divider
* ------------------------------------------------------------------------------

.subckt fusrail_divider VOUT FB VSS

* three equal 120 kOhm units, 5 uA at 1.8 V
xrtop VOUT FB    VSS sky130_fd_pr__res_high_po w=0.69 l=252
xrmid FB   LOWER VSS sky130_fd_pr__res_high_po w=0.69 l=252
xrbot LOWER VSS  VSS sky130_fd_pr__res_high_po w=0.69 l=252

* feed-forward, twice the FB node capacitance
xcff VOUT FB sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends fusrail_divider
