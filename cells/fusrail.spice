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
xpg      VIN VSS ENI_PG ENB_PG NBIAS_PG VREF_PG PGRISE_PG PGFALL_PG VOUT_PG PG_CELL fusrail_power_good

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

* power good, placed beside the divider, 200 um from the core and the VREF pin
rvrefpg   VREF        VREF_PG   40
cvrefpg   VREF_PG     VSS       20f
rnbiaspg  NBIAS_CORE  NBIAS_PG  40
cnbiaspg  NBIAS_PG    VSS       20f
rpgrise   PGRISE      PGRISE_PG 10
cpgrise   PGRISE_PG   VSS       5f
rpgfall   PGFALL      PGFALL_PG 10
cpgfall   PGFALL_PG   VSS       5f
rvoutpg   VOUT_PASS   VOUT_PG   2
cvoutpg   VOUT_PG     VSS       5f
rpg       PG_CELL     PG        20
cpg       PG          VSS       10f

* enable and trim lines, 100 um each from the core to the buffer and divider
* and 200 um to the comparator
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
renipg  ENI_CORE    ENI_PG   40
cenipg  ENI_PG      VSS      20f
renbpg  ENB_CORE    ENB_PG   40
cenbpg  ENB_PG      VSS      20f

.ends fusrail_open

* ==============================================================================
* Macro
* ==============================================================================

.subckt fusrail VIN VSS EN RANGE TRIM0 TRIM1 TRIM2 TRIM3 VREF VOUT PG
xopen VIN VSS EN RANGE TRIM0 TRIM1 TRIM2 TRIM3 VREF VOUT PG FB FB fusrail_open
.ends fusrail
