* ------------------------------------------------------------------------------
* fusrail.spice  regulator top level with estimated wire loads
* ------------------------------------------------------------------------------

* ==============================================================================
* Open-loop view
* ==============================================================================
* FB is brought out at the end of its wire (FBDIV) and at the EA input (FBCORE)
* so that a loop-gain probe can be placed between them.

.subckt fusrail_open VIN VSS EN RANGE TRIM0 TRIM1 TRIM2 TRIM3 VREF VOUT PG FBDIV FBCORE

xcore    VIN VSS EN RANGE TRIM0 TRIM1 TRIM2 TRIM3 VREF FBCORE EAOUT_CORE NBIAS_CORE
+        ENI_CORE ENB_CORE SHORT1_CORE SHORT2_CORE SHORT4_CORE SHORT8_CORE fusrail_core
xbuffer  VIN VSS EAOUT GATE ENI NBIAS fusrail_gate_buffer
xpass    VIN GATE_PASS VOUT_PASS VSS fusrail_pass
xdivider VOUT FB PGRISE PGFALL SHORT1 SHORT2 SHORT4 SHORT8 VSS fusrail_divider

* power good, not yet built: PG is held low
rpg      PG VSS 1meg

* wire loads
* estimated for the core placed beside the pass device, metal 2 and 3 at 0.1 fF/um
reaout EAOUT_CORE  EAOUT     20
ceaout EAOUT       VSS       30f
rnbias NBIAS_CORE  NBIAS     50
cnbias NBIAS       VSS       40f
rfb    FB          FBDIV     20
cfb    FBDIV       VSS       20f
rgate  GATE        GATE_PASS 2
cgate  GATE_PASS   VSS       100f
rout   VOUT_PASS   VOUT      0.05
cout   VOUT_PASS   VSS       200f

* enable and trim lines, 100 um each from the core to the buffer and divider
reni   ENI_CORE    ENI       20
ceni   ENI         VSS       10f
renb   ENB_CORE    ENB       20
cenb   ENB         VSS       10f
rshort1 SHORT1_CORE SHORT1   20
cshort1 SHORT1      VSS      10f
rshort2 SHORT2_CORE SHORT2   20
cshort2 SHORT2      VSS      10f
rshort4 SHORT4_CORE SHORT4   20
cshort4 SHORT4      VSS      10f
rshort8 SHORT8_CORE SHORT8   20
cshort8 SHORT8      VSS      10f

.ends fusrail_open

* ==============================================================================
* Macro
* ==============================================================================

.subckt fusrail VIN VSS EN RANGE TRIM0 TRIM1 TRIM2 TRIM3 VREF VOUT PG
xopen VIN VSS EN RANGE TRIM0 TRIM1 TRIM2 TRIM3 VREF VOUT PG FB FB fusrail_open
.ends fusrail
