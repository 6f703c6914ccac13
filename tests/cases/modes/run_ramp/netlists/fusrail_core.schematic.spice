.subckt fusrail_core VIN VSS EN RANGE VREF FB EAOUT NBIAS
.ends
