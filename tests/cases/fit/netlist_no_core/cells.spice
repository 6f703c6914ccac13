* fusrail_divider
.subckt fusrail_divider VOUT FB VSS
.ends fusrail_divider
