* ------------------------------------------------------------------------------
* fusrail_core.spice  bias and error amplifier, the drawn core
* ------------------------------------------------------------------------------

.subckt fusrail_core VIN VSS EN RANGE VREF FB EAOUT NBIAS
xbias VIN VSS EN ENB NBIAS PBIAS NCAS PCAS fusrail_bias
xea   VIN VSS VREF FB EAOUT NBIAS PBIAS NCAS PCAS RANGE ENB fusrail_ea
.ends fusrail_core
