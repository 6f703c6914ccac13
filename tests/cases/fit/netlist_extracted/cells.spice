* The cells of bench model
* fusrail_core, extracted by Magic
.subckt fusrail_core VIN VSS EN RANGE VREF FB EAOUT NBIAS
R0 VIN VSS 1k
.ends
* fusrail_divider
.subckt fusrail_divider VOUT FB VSS
.ends
