* ------------------------------------------------------------------------------
* fusrail_core.spice  input stages, bias and error amplifier, the drawn core
* ------------------------------------------------------------------------------

.subckt fusrail_core VIN VSS EN RANGE TRIM0 TRIM1 TRIM2 TRIM3 VREF FB EAOUT NBIAS ENI ENB SHORT1 SHORT2 SHORT4 SHORT8
xinputs VIN VSS EN RANGE TRIM0 TRIM1 TRIM2 TRIM3 PBIAS ENI ENB RANGEI SHORT1 SHORT2 SHORT4 SHORT8 fusrail_inputs
xbias   VIN VSS ENI ENB NBIAS PBIAS NCAS PCAS fusrail_bias
xea     VIN VSS VREF FB EAOUT NBIAS PBIAS NCAS PCAS RANGEI ENB fusrail_ea
.ends fusrail_core
