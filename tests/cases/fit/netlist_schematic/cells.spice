* The cells of bench model
* fusrail_core
.subckt fusrail_bias VIN VSS EN ENB NBIAS PBIAS NCAS PCAS
R0 VIN VSS 1k
.ends fusrail_bias
.subckt fusrail_core VIN VSS EN RANGE VREF FB EAOUT NBIAS
xbias VIN VSS EN ENB NBIAS PBIAS NCAS PCAS fusrail_bias
.ends fusrail_core
* fusrail_divider
.subckt fusrail_divider VOUT FB VSS
.ends fusrail_divider
