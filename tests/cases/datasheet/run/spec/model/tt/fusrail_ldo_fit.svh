// test input of the datasheet's model table, not a fit of the circuit
`define FUSRAIL_VIN_FIT    2.5        // V, input voltage of the fit
`define FUSRAIL_T_START    1.4e-6     // s, EN rise to half the start-up current
`define FUSRAIL_I_START    33e-3     // A, start-up current at 0.9 V out
`define FUSRAIL_CORNER     "tt"  // corner of the fit
