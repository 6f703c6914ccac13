* The cells of bench model
* fusrail_core
.subckt fusrail_core VIN VSS EN RANGE VREF FB EAOUT NBIAS
xbias VIN VSS EN ENB NBIAS PBIAS NCAS PCAS fusrail_bias
.ends fusrail_core
