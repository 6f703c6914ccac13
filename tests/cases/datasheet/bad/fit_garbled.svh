`define FUSRAIL_T_START  fast  // s, delay
