* fusrail_core, extracted by Magic
.subckt fusrail_core VIN VSS EN RANGE VREF FB EAOUT NBIAS
.ends
