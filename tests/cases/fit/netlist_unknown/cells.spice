* fusrail_core, from another tool
.subckt fusrail_core VIN VSS EN RANGE VREF FB EAOUT NBIAS
.ends fusrail_core
