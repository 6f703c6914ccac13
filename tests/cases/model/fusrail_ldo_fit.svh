// ------------------------------------------------------------------------------
// fusrail_ldo_fit.svh  made-up test input of the model, not a fit
// ------------------------------------------------------------------------------
// Round numbers near the circuit's, for running the model's testbench before
// model/fit.tcl has measured the circuit. No figure here describes fusrail.

`define FUSRAIL_VIN_FIT    2.5        // V, input voltage of the fit
`define FUSRAIL_T_START    1.0e-6     // s, EN rise to pass current at half its start-up value (VOUT at 0)
`define FUSRAIL_I_START    25e-3      // A, start-up current at VIN_FIT and VOUT = 0.9 V (EA at its rail)
`define FUSRAIL_DI_DVIN    10e-3      // A/V, its slope with VIN
`define FUSRAIL_DI_DVOUT   -5e-3      // A/V, its slope with VOUT
`define FUSRAIL_R_ON       4.0        // Ohm, pass device in dropout, EA at its rail
`define FUSRAIL_V_REG_LO   1.80       // V, regulated output, low range, no load, VIN_FIT
`define FUSRAIL_V_REG_HI   1.80       // V, the same in high range
`define FUSRAIL_DV_LOAD_LO 4e-3       // V, output drop at I_FIT_LO, VOUT = V_REG - DV_LOAD*(Iload/I_FIT)^P_LOAD, low range
`define FUSRAIL_DV_LOAD_HI 12e-3      // V, the same in high range
`define FUSRAIL_P_LOAD_LO  0.4        // 1, exponent of the load regulation law, low range
`define FUSRAIL_P_LOAD_HI  0.4        // 1, the same in high range
`define FUSRAIL_K_LINE_LO  1.0e-3     // V/V, line regulation dVOUT/dVIN, low range
`define FUSRAIL_K_LINE_HI  1.0e-3     // V/V, the same in high range
`define FUSRAIL_G_LOOP_LO  0.05       // A/V, loop transconductance 2*pi*f_c*100 nF at I_FIT_LO, low range
`define FUSRAIL_G_LOOP_HI  0.3        // A/V, the same at I_FIT_HI, high range
`define FUSRAIL_I_FIT_LO   1e-3       // A, full load of the loop and load regulation fits, low range
`define FUSRAIL_I_FIT_HI   10e-3      // A, the same in high range
`define FUSRAIL_R_DIV      360e3      // Ohm, feedback divider, VOUT to VSS
`define FUSRAIL_K_DRIVE    0.02       // A/A, driver current over pass current, IIN = IPASS*(1 + K_DRIVE) + IQ
`define FUSRAIL_IQ_LO      15e-6      // A, input current at no load less (1 + K_DRIVE) times the divider's, low range
`define FUSRAIL_IQ_HI      80e-6      // A, the same in high range
`define FUSRAIL_I_OFF      4e-9       // A, input current with EN low
`define FUSRAIL_CORNER     "none"     // corner of the fit
`define FUSRAIL_NETLIST    "none"     // source of the core netlist: extracted or schematic
