* ------------------------------------------------------------------------------
* fusrail.spice  regulator top level with estimated wire loads
* ------------------------------------------------------------------------------

* ==============================================================================
* Open-loop view
* ==============================================================================
* FB is brought out at the end of its wire (FBDIV) and at the EA input (FBCORE)
* so that a loop-gain probe can be placed between them.

.subckt fusrail_open VIN VSS EN RANGE VREF VOUT FBDIV FBCORE

xcore    VIN VSS EN RANGE VREF FBCORE EAOUT_CORE NBIAS_CORE fusrail_core
xbuffer  VIN VSS EAOUT GATE EN NBIAS fusrail_gate_buffer
xpass    VIN GATE_PASS VOUT_PASS VSS fusrail_pass
xdivider VOUT FB VSS fusrail_divider

* wire loads
* estimated for the core placed beside the pass device, metal 2 and 3 at 0.1 fF/um
reaout EAOUT_CORE EAOUT     20
ceaout EAOUT      VSS       30f
rnbias NBIAS_CORE NBIAS     50
cnbias NBIAS      VSS       40f
rfb    FB         FBDIV     20
cfb    FBDIV      VSS       20f
rgate  GATE       GATE_PASS 2
cgate  GATE_PASS  VSS       100f
rout   VOUT_PASS  VOUT      0.05
cout   VOUT_PASS  VSS       200f

.ends fusrail_open

* ==============================================================================
* Macro
* ==============================================================================

.subckt fusrail VIN VSS EN RANGE VREF VOUT
xopen VIN VSS EN RANGE VREF VOUT FB FB fusrail_open
.ends fusrail
