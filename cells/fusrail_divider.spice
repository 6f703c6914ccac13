* ------------------------------------------------------------------------------
* fusrail_divider.spice  feedback divider with trim and power-good taps
* ------------------------------------------------------------------------------

.subckt fusrail_divider VOUT FB PGRISE PGFALL SHORT1 SHORT2 SHORT4 SHORT8 VSS

* ==============================================================================
* String
* ==============================================================================
* res_high_po of w = 0.69 is 525.6 Ohm plus 470.98 Ohm/um at tt. The string is
* 357.6 kOhm at code 0000, with 119.2 kOhm above FB and 238.4 kOhm below it.

* power-good taps, VREF at 95 % (PGFALL) and 97 % (PGRISE) of the trimmed output
xrtop  VOUT   PGFALL VSS sky130_fd_pr__res_high_po w=0.69 l=225.36
xrfall PGFALL PGRISE VSS sky130_fd_pr__res_high_po w=0.69 l=9.87
xrrise PGRISE FB     VSS sky130_fd_pr__res_high_po w=0.69 l=14.54

* below FB, less the seven trim units and the 8-unit switch in at code 0000
* xrbot is 5 um longer than a 2/3 ratio needs, which sets code 0000 0.33 %
* low. The untrimmed output then sits in the middle of its spread from no load
* to full load over both ranges, the corners and mismatch.
xrmid  FB     LOWER  VSS sky130_fd_pr__res_high_po w=0.69 l=252
xrbot  LOWER  TRIM1H VSS sky130_fd_pr__res_high_po w=0.69 l=230.03

* ==============================================================================
* Trim segments
* ==============================================================================
* SHORT1, SHORT2 and SHORT4 short 1, 2 and 4 units and raise the output.
* SHORT8 shorts the 8-unit segment at code 0000 and inserts it when TRIM3 is
* high. Every switch sits within 0.14 V of VSS, so it has the whole input less
* that as gate drive.
*
* A unit is 1.835 kOhm, of which one switch unit takes back 19 Ohm, so a step
* is 0.25 % of the output. res_high_po of w = 2.85 is 143.3 Ohm plus
* 114.08 Ohm/um at tt. At that width a unit's mismatch sigma is 0.4 %, against
* 2 % at w = 0.69, where the contact head is a quarter of a unit.

* segments
xru1a TRIM1H TRIM2H VSS sky130_fd_pr__res_high_po w=2.85 l=14.83

xru2a TRIM2H RU2    VSS sky130_fd_pr__res_high_po w=2.85 l=14.83
xru2b RU2    TRIM4H VSS sky130_fd_pr__res_high_po w=2.85 l=14.83

xru4a TRIM4H RU4A   VSS sky130_fd_pr__res_high_po w=2.85 l=14.83
xru4b RU4A   RU4B   VSS sky130_fd_pr__res_high_po w=2.85 l=14.83
xru4c RU4B   RU4C   VSS sky130_fd_pr__res_high_po w=2.85 l=14.83
xru4d RU4C   TRIM8H VSS sky130_fd_pr__res_high_po w=2.85 l=14.83

xru8a TRIM8H RU8A   VSS sky130_fd_pr__res_high_po w=2.85 l=14.83
xru8b RU8A   RU8B   VSS sky130_fd_pr__res_high_po w=2.85 l=14.83
xru8c RU8B   RU8C   VSS sky130_fd_pr__res_high_po w=2.85 l=14.83
xru8d RU8C   RU8D   VSS sky130_fd_pr__res_high_po w=2.85 l=14.83
xru8e RU8D   RU8E   VSS sky130_fd_pr__res_high_po w=2.85 l=14.83
xru8f RU8E   RU8F   VSS sky130_fd_pr__res_high_po w=2.85 l=14.83
xru8g RU8F   RU8G   VSS sky130_fd_pr__res_high_po w=2.85 l=14.83
xru8h RU8G   VSS    VSS sky130_fd_pr__res_high_po w=2.85 l=14.83

* switches
* Each switch's on-resistance is in proportion to the segment it shorts, so
* the 1-unit switch is the widest. A code's resistance is then a constant less
* its value times (unit less 19 Ohm), and every step is alike. With equal
* switches the steps would differ by up to three switch resistances.
xsw1 TRIM1H SHORT1 TRIM2H VSS sky130_fd_pr__nfet_g5v0d10v5 w=160 l=0.5 nf=16 ad=46.4 as=46.4 pd=328.9 ps=328.9
xsw2 TRIM2H SHORT2 TRIM4H VSS sky130_fd_pr__nfet_g5v0d10v5 w=80  l=0.5 nf=8  ad=23.2 as=23.2 pd=164.6 ps=164.6
xsw4 TRIM4H SHORT4 TRIM8H VSS sky130_fd_pr__nfet_g5v0d10v5 w=40  l=0.5 nf=4  ad=11.6 as=11.6 pd=82.3  ps=82.3
xsw8 TRIM8H SHORT8 VSS    VSS sky130_fd_pr__nfet_g5v0d10v5 w=20  l=0.5 nf=2  ad=5.8  as=5.8  pd=41.2  ps=41.2

* ==============================================================================
* Feed-forward
* ==============================================================================

* twice the FB node capacitance
xcff VOUT FB sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends fusrail_divider
