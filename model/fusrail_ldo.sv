// ------------------------------------------------------------------------------
// fusrail_ldo.sv  real-number model of the fusrail regulator
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

`include "fusrail_ldo_fit.svh"

module fusrail_ldo #(
    // simulation and board
    parameter real STEP_NS    = 10,                    // ns, update step
    parameter real C_OUT      = 100e-9,                // F, output capacitor

    // start-up
    parameter real VIN_FIT    = `FUSRAIL_VIN_FIT,      // V, input voltage of the fit
    parameter real T_START    = `FUSRAIL_T_START,      // s, EN rise to start-up current
    parameter real I_START    = `FUSRAIL_I_START,      // A, start-up current at VIN_FIT, 0.9 V out
    parameter real DI_DVIN    = `FUSRAIL_DI_DVIN,      // A/V, its slope with VIN
    parameter real DI_DVOUT   = `FUSRAIL_DI_DVOUT,     // A/V, its slope with VOUT
    parameter real R_ON       = `FUSRAIL_R_ON,         // Ohm, pass device in dropout

    // regulation, low and high range
    parameter real V_REG_LO   = `FUSRAIL_V_REG_LO,     // V, output at no load and VIN_FIT
    parameter real V_REG_HI   = `FUSRAIL_V_REG_HI,     // V
    parameter real DV_LOAD_LO = `FUSRAIL_DV_LOAD_LO,   // V, load regulation, drop at I_FIT
    parameter real DV_LOAD_HI = `FUSRAIL_DV_LOAD_HI,   // V
    parameter real P_LOAD_LO  = `FUSRAIL_P_LOAD_LO,    // 1, load regulation, exponent
    parameter real P_LOAD_HI  = `FUSRAIL_P_LOAD_HI,    // 1
    parameter real K_LINE_LO  = `FUSRAIL_K_LINE_LO,    // V/V, line regulation
    parameter real K_LINE_HI  = `FUSRAIL_K_LINE_HI,    // V/V
    parameter real G_LOOP_LO  = `FUSRAIL_G_LOOP_LO,    // A/V, loop transconductance at I_FIT
    parameter real G_LOOP_HI  = `FUSRAIL_G_LOOP_HI,    // A/V
    parameter real I_FIT_LO   = `FUSRAIL_I_FIT_LO,     // A, full load of the fit
    parameter real I_FIT_HI   = `FUSRAIL_I_FIT_HI,     // A

    // divider and supply current
    parameter real R_DIV      = `FUSRAIL_R_DIV,        // Ohm, feedback divider
    parameter real K_DRIVE    = `FUSRAIL_K_DRIVE,      // A/A, driver current over pass current
    parameter real IQ_LO      = `FUSRAIL_IQ_LO,        // A, input current at no load less the pass current's
    parameter real IQ_HI      = `FUSRAIL_IQ_HI,        // A
    parameter real I_OFF      = `FUSRAIL_I_OFF         // A, input current with EN low
) (
    input  logic en,
    input  logic range,
    input  real  vin,
    input  real  iload,
    output real  vout,
    output real  iin
);

    // ==========================================================================
    // Derived constants
    // ==========================================================================

    localparam real STEP       = STEP_NS * 1e-9;    // s
    localparam real T_START_NS = T_START * 1e9;     // ns
    localparam real T_ROUND_NS = 1e-4;              // ns, below the 1 ps precision
    localparam real V_FOLD     = 0.2;               // V, load fold-back knee
    localparam real V_MID      = 0.9;               // V, VOUT of I_START
    localparam real LIMIT      = 1e30;              // largest input taken as finite

    // Every conductance is held to C_OUT / STEP, at which one step lands exactly
    // on its end point, because an explicit step with more rings and diverges.
    localparam real G_STEP   = (STEP > 0.0 && C_OUT > 0.0) ? C_OUT / STEP : 0.0;
    localparam real DV_DQ    = (C_OUT > 0.0) ? STEP / C_OUT : 0.0;
    localparam real G_ON     = (R_ON > 0.0 && 1.0 / R_ON < G_STEP) ? 1.0 / R_ON : G_STEP;
    localparam real G_DIV    = (R_DIV > 0.0 && 1.0 / R_DIV < G_STEP) ? 1.0 / R_DIV : G_STEP;

    function automatic real minimum(input real a, input real b);
        return (a < b) ? a : b;
    endfunction

    function automatic real maximum(input real a, input real b);
        return (a > b) ? a : b;
    endfunction

    // A NaN or infinite input is read as zero.
    function automatic real finite(input real x);
        return (x > -LIMIT && x < LIMIT) ? x : 0.0;
    endfunction

    // ==========================================================================
    // EN edges
    // ==========================================================================

    // Blocking assignments are meant: a step evaluates its equations in order.
    /* verilator lint_off BLKSEQ */

    // A step covers the interval up to its own time, so an EN edge in the same
    // time slot counts from the next step, whichever process runs first.
    real  t_edge;
    real  t_rise;
    logic level_before;
    logic level_now;

    always @(en) begin
        level_before = level_now;
        level_now    = (en === 1'b1);
        t_edge       = $realtime;
        t_rise       = level_now ? $realtime : t_rise;
    end

    initial begin
        if (!(STEP_NS > 0.0 && C_OUT > 0.0 && R_ON > 0.0 && R_DIV > 0.0 && I_FIT_LO > 0.0 && I_FIT_HI > 0.0
              && P_LOAD_LO > 0.0 && P_LOAD_HI > 0.0 && T_START >= 0.0 && G_LOOP_LO >= 0.0 && G_LOOP_HI >= 0.0))
            $fatal(1, "fusrail_ldo: STEP_NS, C_OUT, R_ON, R_DIV, I_FIT and P_LOAD must be positive, T_START and G_LOOP not negative");
        t_edge       = -1.0;
        t_rise       = 0.0;
        level_before = 1'b0;
        level_now    = (en === 1'b1);
        vout         = 0.0;
        iin          = I_OFF;
    end

    // ==========================================================================
    // Step
    // ==========================================================================

    real now, supply, vin_shift, load_set;
    real v_reg, dv_load, p_load, k_line, g_fit, i_fit, i_q;
    real g_loop, i_load, v_target, i_start, i_dropout, i_loop, i_pass;
    logic high, enabled, started;

    always #(STEP_NS) begin
        now       = $realtime;
        supply    = finite(vin);
        vin_shift = supply - VIN_FIT;
        load_set  = finite(iload);
        high      = (range === 1'b1);
        enabled   = (t_edge == now) ? level_before : level_now;

        v_reg   = high ? V_REG_HI   : V_REG_LO;
        dv_load = high ? DV_LOAD_HI : DV_LOAD_LO;
        p_load  = high ? P_LOAD_HI  : P_LOAD_LO;
        k_line  = high ? K_LINE_HI  : K_LINE_LO;
        g_fit   = high ? G_LOOP_HI  : G_LOOP_LO;
        i_fit   = high ? I_FIT_HI   : I_FIT_LO;
        i_q     = high ? IQ_HI      : IQ_LO;

        // The loop's conductance grows as the root of the pass current, through
        // the driver and the 1:50 mirror. It takes the previous step's current,
        // so that the step stays explicit.
        g_loop    = minimum(g_fit * $sqrt(maximum(i_pass, i_fit) / i_fit), G_STEP);             // loop conductance
        started   = enabled && (now - STEP_NS - t_rise > T_START_NS - T_ROUND_NS);              // bias start
        i_load    = load_set * minimum(1.0, maximum(vout, 0.0) / V_FOLD);                       // load
        v_target  = v_reg - dv_load * $pow(maximum(i_load, 0.0) / i_fit, p_load)
                    + k_line * vin_shift;                                                       // target
        i_start   = maximum(0.0, I_START + DI_DVIN * vin_shift + DI_DVOUT * (vout - V_MID));    // start-up current
        i_dropout = maximum(0.0, (supply - vout) * G_ON);                                       // dropout
        i_loop    = i_load + vout * G_DIV + g_loop * (v_target - vout);                         // loop
        i_pass    = started ? minimum(minimum(maximum(i_loop, 0.0), i_start), i_dropout) : 0.0; // pass current
        iin       = i_pass * (1.0 + K_DRIVE) + (enabled ? i_q : I_OFF);                         // input current
        vout      = vout + (i_pass - i_load - vout * G_DIV) * DV_DQ;                            // output
    end

    /* verilator lint_on BLKSEQ */

endmodule
