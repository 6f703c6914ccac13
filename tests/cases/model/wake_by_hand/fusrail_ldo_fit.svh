// ------------------------------------------------------------------------------
// fusrail_ldo_fit.svh  constant start-up current, no divider
// ------------------------------------------------------------------------------

`define FUSRAIL_VIN_FIT    2.2        // V
`define FUSRAIL_T_START    2e-6       // s
`define FUSRAIL_I_START    18e-3      // A
`define FUSRAIL_DI_DVIN    0          // A/V
`define FUSRAIL_DI_DVOUT   0          // A/V
`define FUSRAIL_R_ON       1.0        // Ohm
`define FUSRAIL_V_REG_LO   1.8        // V
`define FUSRAIL_V_REG_HI   1.8        // V
`define FUSRAIL_DV_LOAD_LO 0          // V
`define FUSRAIL_DV_LOAD_HI 0          // V
`define FUSRAIL_P_LOAD_LO  1          // 1
`define FUSRAIL_P_LOAD_HI  1          // 1
`define FUSRAIL_K_LINE_LO  0          // V/V
`define FUSRAIL_K_LINE_HI  0          // V/V
`define FUSRAIL_G_LOOP_LO  1e3        // A/V
`define FUSRAIL_G_LOOP_HI  1e3        // A/V
`define FUSRAIL_I_FIT_LO   1e-3       // A
`define FUSRAIL_I_FIT_HI   10e-3      // A
`define FUSRAIL_R_DIV      1e15       // Ohm
`define FUSRAIL_K_DRIVE    0          // A/A
`define FUSRAIL_IQ_LO      15e-6      // A
`define FUSRAIL_IQ_HI      80e-6      // A
`define FUSRAIL_I_OFF      1e-6       // A
`define FUSRAIL_CORNER     "none"     // corner of the fit
`define FUSRAIL_NETLIST    "none"     // source of the core netlist
