// ------------------------------------------------------------------------------
// fusrail_ldo_tb.sv  self-checking testbench of the fusrail model
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

`ifndef FUSRAIL_CORNER
`include "fusrail_ldo_fit.svh"
`endif

module fusrail_ldo_tb;

    // ==========================================================================
    // Conditions and bounds
    // ==========================================================================

    localparam real    STEP_NS      = 10;       // ns, model step
    localparam real    V_NOMINAL    = 1.8;      // V
    localparam real    VIN_LOW      = 2.2;      // V, lowest input
    localparam real    I_WAKE       = 1e-3;     // A
    localparam real    I_FULL_LO    = 1e-3;     // A
    localparam real    I_FULL_HI    = 10e-3;    // A
    localparam real    I_STEP_FROM  = 0.1e-3;   // A
    localparam real    T_RAMP_NS    = 1000;     // ns, load step's ramp
    localparam real    T_WAKE_NS    = 60000;    // ns, capture after EN rises
    localparam real    T_STEP_NS    = 40000;    // ns, capture after the load step
    localparam real    T_SETTLE_NS  = 50000;    // ns, least wait for a new condition
    localparam real    T_FINAL_NS   = 2000;     // ns, mean taken as the final value
    localparam real    T_OFF_NS     = 20000;    // ns, EN low in en_cycle
    localparam real    T_EMPTY_NS   = 400000;   // ns, EN low to empty C_OUT through I_WAKE
    localparam real    T_PULSE_NS   = 50000;    // ns, burst on-time and off-time
    localparam integer PULSES       = 100;
    localparam real    BAND         = 0.01;     // settled, fraction of final
    localparam real    WAKE_ERROR   = 0.05;     // wake-up against its equation
    localparam real    LOAD_ERROR   = 0.015;    // full load against V_NOMINAL
    localparam real    DECAY_ERROR  = 0.002;    // decay against the exponential
    localparam real    LAG_SHARE    = 0.1;      // lag beyond the loop's, fraction of its largest
    localparam real    LAG_FLOOR    = 1e-6;     // V, lag beyond the loop's, allowed at any size
    localparam integer SAMPLES      = 8192;

    // ==========================================================================
    // Model
    // ==========================================================================

    logic en    = 1'b0;
    logic range = 1'b1;
    real  vin   = 0.0;
    real  iload = 0.0;
    real  vout;
    real  iin;

    fusrail_ldo #(.STEP_NS(STEP_NS)) dut (
        .en    (en),
        .range (range),
        .vin   (vin),
        .iload (iload),
        .vout  (vout),
        .iin   (iin)
    );

    // ==========================================================================
    // Equations of the model
    // ==========================================================================

    function automatic real minimum(input real a, input real b);
        return (a < b) ? a : b;
    endfunction

    function automatic real maximum(input real a, input real b);
        return (a > b) ? a : b;
    endfunction

    function automatic real magnitude(input real x);
        return (x < 0.0) ? -x : x;
    endfunction

    function automatic real finite(input real x);
        return (x > -1e30 && x < 1e30) ? 1.0 : 0.0;
    endfunction

    function automatic real folded_load(input real load, input real v);
        return load * minimum(1.0, maximum(v, 0.0) / 0.2);
    endfunction

    function automatic real target(input logic high, input real supply, input real load);
        if (high)
            return dut.V_REG_HI - dut.DV_LOAD_HI * $pow(maximum(load, 0.0) / dut.I_FIT_HI, dut.P_LOAD_HI)
                   + dut.K_LINE_HI * (supply - dut.VIN_FIT);
        return dut.V_REG_LO - dut.DV_LOAD_LO * $pow(maximum(load, 0.0) / dut.I_FIT_LO, dut.P_LOAD_LO)
               + dut.K_LINE_LO * (supply - dut.VIN_FIT);
    endfunction

    function automatic real start_current(input real supply, input real v);
        return maximum(0.0, dut.I_START + dut.DI_DVIN * (supply - dut.VIN_FIT)
                            + dut.DI_DVOUT * (v - 0.9));
    endfunction

    // Pass current while the EA is at its rail.
    function automatic real ceiling(input real supply, input real v);
        return minimum(start_current(supply, v), maximum(0.0, (supply - v) / dut.R_ON));
    endfunction

    // Loop conductance at a pass current, growing as its root above I_FIT.
    function automatic real loop_conductance(input logic high, input real i_pass);
        real i_fit;
        i_fit = high ? dut.I_FIT_HI : dut.I_FIT_LO;
        return (high ? dut.G_LOOP_HI : dut.G_LOOP_LO) * $sqrt(maximum(i_pass, i_fit) / i_fit);
    endfunction

    // The loop's demand with its conductance set by the pass current i_pass.
    function automatic real demand(input logic high, input real supply, input real load, input real v,
                                   input real i_pass);
        return folded_load(load, v) + v / dut.R_DIV
               + loop_conductance(high, i_pass) * (target(high, supply, folded_load(load, v)) - v);
    endfunction

    // Pass current that equals the loop's demand at its own conductance. Above
    // I_FIT this is a quadratic in the root of the current.
    function automatic real loop_current(input logic high, input real supply, input real load,
                                         input real v);
        real i_base, error, i_fit, i_linear, b, root;
        i_base   = folded_load(load, v) + v / dut.R_DIV;
        error    = target(high, supply, folded_load(load, v)) - v;
        i_fit    = high ? dut.I_FIT_HI : dut.I_FIT_LO;
        i_linear = i_base + loop_conductance(high, 0.0) * error;
        if (i_linear <= i_fit)
            return i_linear;
        b    = loop_conductance(high, 0.0) * error / $sqrt(i_fit);
        root = 0.5 * (b + $sqrt(b * b + 4.0 * i_base));
        return root * root;
    endfunction

    // Output after a span with EN low, from v_from, discharged by the load and
    // the divider. Above 0.2 V the load is a constant current, so the output
    // falls exponentially towards -iload * R_DIV; below, the load folds back
    // into a conductance and the output falls exponentially towards 0 V.
    function automatic real decay_equation(input real load, input real v_from, input real span);
        real tau, offset, t_knee, g_fold;
        tau    = dut.R_DIV * dut.C_OUT;
        offset = load * dut.R_DIV;
        if (v_from <= 0.2)
            t_knee = 0.0;
        else
            t_knee = tau * $ln((v_from + offset) / (0.2 + offset));
        if (span <= t_knee)
            return (v_from + offset) * $exp(-span / tau) - offset;
        g_fold = load / 0.2 + 1.0 / dut.R_DIV;
        return minimum(v_from, 0.2) * $exp(-(span - t_knee) * g_fold / dut.C_OUT);
    endfunction

    // Wake-up time in seconds from EN with the output at v_from, or -1 if the
    // start-up current cannot charge the output. The output decays for T_START,
    // charges at the ceiling up to where the loop's demand falls below it (or
    // to the 1 % band if that comes first), and then settles into the band on
    // the loop's current.
    function automatic real wake_equation(input logic high, input real supply, input real load,
                                          input real v_from);
        localparam integer PARTS = 4000;
        real v_final, v_band, v_begin, v_hand, dv, span, v, i_net, t_charge, t_settle;
        real gap_a, gap_b;
        logic handed;
        integer k;

        v_final  = target(high, supply, load);
        v_band   = (1.0 - BAND) * v_final;
        v_begin  = decay_equation(load, v_from, dut.T_START);
        v_hand   = v_band;
        t_charge = 0.0;
        if (v_begin >= v_band)
            return dut.T_START;

        // charge, midpoint rule
        dv     = (v_band - v_begin) / PARTS;
        handed = 1'b0;
        k      = 0;
        while (!handed && k < PARTS) begin
            v     = v_begin + k * dv;
            span  = dv;
            gap_a = ceiling(supply, v) - demand(high, supply, load, v, ceiling(supply, v));
            gap_b = ceiling(supply, v + dv) - demand(high, supply, load, v + dv, ceiling(supply, v + dv));
            if (gap_a >= 0.0) begin
                handed = 1'b1;
                span   = 0.0;
                v_hand = v;
            end else if (gap_b >= 0.0) begin
                handed = 1'b1;
                span   = dv * gap_a / (gap_a - gap_b);
                v_hand = v + span;
            end
            if (span > 0.0) begin
                i_net = ceiling(supply, v + 0.5 * span) - folded_load(load, v + 0.5 * span)
                        - (v + 0.5 * span) / dut.R_DIV;
                if (!(i_net > 0.0))
                    return -1.0;
                t_charge += dut.C_OUT * span / i_net;
            end
            k++;
        end

        // settle, midpoint rule
        t_settle = 0.0;
        dv       = (v_band - v_hand) / PARTS;
        for (k = 0; k < PARTS && dv > 0.0; k++) begin
            v     = v_hand + (k + 0.5) * dv;
            i_net = loop_current(high, supply, load, v) - folded_load(load, v) - v / dut.R_DIV;
            if (!(i_net > 0.0))
                return -1.0;
            t_settle += dut.C_OUT * dv / i_net;
        end
        return dut.T_START + t_charge + t_settle;
    endfunction

    // ==========================================================================
    // Stepping and records
    // ==========================================================================

    // The testbench acts half a step after the model's updates, so that no
    // stimulus or sample races an update.
    real    trace [SAMPLES];
    integer count;
    integer steps;
    real    iin_peak;
    integer passed;
    integer total;

    task automatic step();
        #(STEP_NS);
        if (finite(vout) == 0.0 || finite(iin) == 0.0) begin
            $display("miss no_unknown VOUT %g V and IIN %g A at %.3f us", vout, iin, $realtime * 1e-3);
            $fatal(1, "fusrail_ldo_tb: the model's output is not a number");
        end
        steps++;
        if (iin > iin_peak)
            iin_peak = iin;
    endtask

    task automatic wait_for(input real span_ns);
        repeat ($rtoi(span_ns / STEP_NS + 0.5))
            step();
    endtask

    task automatic capture(input real span_ns);
        count = 0;
        repeat ($rtoi(span_ns / STEP_NS + 0.5)) begin
            step();
            if (count >= SAMPLES)
                $fatal(1, "fusrail_ldo_tb: capture of %.0f ns exceeds %0d samples", span_ns, SAMPLES);
            trace[count] = vout;
            count++;
        end
    endtask

    // Sample k of a capture lies (k + 1) steps after its start.
    function automatic real final_value();
        integer n, k;
        real sum;
        n   = $rtoi(T_FINAL_NS / STEP_NS + 0.5);
        sum = 0.0;
        for (k = count - n; k < count; k++)
            sum += trace[k];
        return sum / n;
    endfunction

    function automatic real lowest();
        integer k;
        real low;
        low = trace[0];
        for (k = 1; k < count; k++)
            low = minimum(low, trace[k]);
        return low;
    endfunction

    // Time in ns from the capture's start to the last entry into final +- band,
    // interpolated between samples, or -1 if the last sample is outside.
    function automatic real last_entry(input real final_v, input real band);
        integer k;
        real low, high, border;
        low  = final_v - band;
        high = final_v + band;
        if (!(trace[count - 1] >= low && trace[count - 1] <= high))
            return -1.0;
        k = count - 2;
        while (k >= 0 && trace[k] >= low && trace[k] <= high)
            k--;
        if (k < 0)
            return 0.0;
        border = (trace[k] > high) ? high : low;
        return STEP_NS * (k + 1 + (border - trace[k]) / (trace[k + 1] - trace[k]));
    endfunction

    function automatic real settle_span(input logic high);
        real g_loop;
        g_loop = high ? dut.G_LOOP_HI : dut.G_LOOP_LO;
        if (g_loop > 0.0)
            return minimum(1e6, maximum(T_SETTLE_NS, 20.0 * dut.C_OUT / g_loop * 1e9));
        return T_SETTLE_NS;
    endfunction

    task automatic report(input string name, input logic ok, input string text);
        $display("%s %s %s", ok ? "pass" : "miss", name, text);
        total++;
        if (ok)
            passed++;
    endtask

    // ==========================================================================
    // Checks
    // ==========================================================================

    // EN is low for off_ns before it rises.
    task automatic check_wake_up(input string name, input logic high, input real off_ns);
        real v_from, t_wake, t_equation, error;
        range = high;
        vin   = dut.VIN_FIT;
        iload = I_WAKE;
        en    = 1'b0;
        wait_for(off_ns);
        v_from = vout;

        en = 1'b1;
        capture(T_WAKE_NS);
        t_wake     = last_entry(final_value(), BAND * final_value()) * 1e-9;
        t_equation = wake_equation(high, vin, iload, v_from);
        error      = (t_wake >= 0.0 && t_equation > 0.0)
                     ? magnitude(t_wake - t_equation) / t_equation : 1.0;
        if (t_equation < 0.0)
            report(name, 1'b0, "the start-up current cannot charge the output, so the equation has no time");
        else if (t_wake < 0.0)
            report(name, 1'b0, $sformatf("not settled %.0f us after EN, equation %.3f us",
                                         T_WAKE_NS * 1e-3, t_equation * 1e6));
        else
            report(name, error <= WAKE_ERROR,
                   $sformatf("%.3f us from %.3f V, equation %.3f us, error %.2f %% (bound %.0f %%)",
                             t_wake * 1e6, v_from, t_equation * 1e6, 100.0 * error, 100.0 * WAKE_ERROR));
    endtask

    // Starts from the wake-up's settled output.
    task automatic check_en_cycle();
        real v_from, v_off, v_expected, drop, decay_error, t_back, t_equation, wake_error;
        logic ok;
        v_from = vout;
        en     = 1'b0;
        wait_for(T_OFF_NS);
        v_off       = vout;
        v_expected  = decay_equation(iload, v_from, T_OFF_NS * 1e-9);
        drop        = v_from - v_expected;
        decay_error = magnitude(v_off - v_expected) / maximum(drop, 1e-12);

        en = 1'b1;
        capture(T_WAKE_NS);
        t_back     = last_entry(final_value(), BAND * final_value()) * 1e-9;
        t_equation = wake_equation(range, vin, iload, v_off);
        wake_error = (t_back >= 0.0 && t_equation > 0.0)
                     ? magnitude(t_back - t_equation) / t_equation : 1.0;
        ok = decay_error <= DECAY_ERROR && wake_error <= WAKE_ERROR;
        report("en_cycle", ok,
               $sformatf("decay %.2f mV, exponential %.2f mV (bound %.1f %%); back in %.3f us, equation %.3f us (bound %.0f %%)",
                         1e3 * (v_from - v_off), 1e3 * drop, 100.0 * DECAY_ERROR,
                         t_back * 1e6, t_equation * 1e6, 100.0 * WAKE_ERROR));
    endtask

    task automatic check_full_load(input string name, input logic high, input real load);
        real v_fit, v_low, error;
        range = high;
        iload = load;
        vin   = dut.VIN_FIT;
        wait_for(settle_span(high));
        capture(T_FINAL_NS);
        v_fit = final_value();

        vin = VIN_LOW;
        wait_for(settle_span(high));
        capture(T_FINAL_NS);
        v_low = final_value();

        error = maximum(magnitude(v_fit - V_NOMINAL), magnitude(v_low - V_NOMINAL)) / V_NOMINAL;
        report(name, error <= LOAD_ERROR,
               $sformatf("%.4f V at %.2f V in, %.4f V at %.2f V in, %.1f mA, worst error %.3f %% (bound %.1f %%)",
                         v_fit, dut.VIN_FIT, v_low, VIN_LOW, 1e3 * load, 100.0 * error, 100.0 * LOAD_ERROR));
    endtask

    // The dip is measured against the new target, so that the static drop of
    // load regulation is left out of it. Its bound is the dip of a loop that
    // feeds the output only G_LOOP times its error: C_OUT alone carries the
    // added load for one time constant C_OUT / G_LOOP. The model passes its
    // load at once and never dips, so its loop is judged by the lag instead.
    // The output must follow the falling target at least as closely as a loop
    // of G_LOOP_HI that only sources current, stepped alongside as the model
    // steps.
    task automatic check_load_step();
        real v_before, v_target, undershoot, bound, tau, t_recover, v_end;
        real level, v_loop, g_loop, i_loop, lag, excess, allowance;
        string recovery;
        integer k, ramp_steps;
        range = 1'b1;
        vin   = dut.VIN_FIT;
        iload = I_STEP_FROM;
        wait_for(settle_span(1'b1));
        capture(T_FINAL_NS);
        v_before = final_value();

        tau        = dut.C_OUT / maximum(dut.G_LOOP_HI, 1e-30);
        g_loop     = minimum(dut.G_LOOP_HI, dut.C_OUT / (STEP_NS * 1e-9));
        v_loop     = v_before;
        lag        = 0.0;
        excess     = 0.0;
        ramp_steps = $rtoi(T_RAMP_NS / STEP_NS + 0.5);
        count      = 0;
        for (k = 1; k <= $rtoi(T_STEP_NS / STEP_NS + 0.5); k++) begin
            if (k <= ramp_steps)
                iload = I_STEP_FROM + (I_FULL_HI - I_STEP_FROM) * k / ramp_steps;
            step();
            trace[count] = vout;
            count++;

            level  = target(1'b1, vin, iload);
            i_loop = maximum(0.0, iload + v_loop / dut.R_DIV + g_loop * (level - v_loop));
            v_loop = v_loop + (i_loop - iload - v_loop / dut.R_DIV) * STEP_NS * 1e-9 / dut.C_OUT;
            lag    = maximum(lag, magnitude(v_loop - level));
            excess = maximum(excess, vout - v_loop);
        end

        v_target   = target(1'b1, vin, I_FULL_HI);
        undershoot = maximum(0.0, v_target - lowest());
        bound      = (I_FULL_HI - I_STEP_FROM) * tau / dut.C_OUT;
        allowance  = LAG_SHARE * lag + LAG_FLOOR;
        t_recover  = last_entry(v_target, BAND * v_target);
        v_end      = final_value();
        if (t_recover >= 0.0)
            recovery = $sformatf("within 1 %% of the %.4f V target %.3f us after the step", v_target,
                                 t_recover * 1e-3);
        else
            recovery = $sformatf("not back within 1 %% of the %.4f V target", v_target);
        report("load_step", undershoot <= bound && excess <= allowance && t_recover >= 0.0,
               $sformatf("undershoot below the target %.2f mV (bound %.2f mV, %.1f mA for %.0f ns on %.0f nF), at most %.3f mV behind a loop of G_LOOP_HI (bound %.3f mV, its own lag %.3f mV), %s, %.4f V at the end",
                         1e3 * undershoot, 1e3 * bound, 1e3 * (I_FULL_HI - I_STEP_FROM), tau * 1e9,
                         dut.C_OUT * 1e9, 1e3 * excess, 1e3 * allowance, 1e3 * lag, recovery, v_end));
    endtask

    task automatic check_burst();
        real v_target, v_end, v_worst, v_off, t_equation, limit;
        integer pulse, late;
        range = 1'b1;
        vin   = dut.VIN_FIT;
        iload = I_WAKE;
        en    = 1'b0;
        wait_for(T_PULSE_NS);

        v_target = target(1'b1, vin, iload);
        late     = 0;
        v_worst  = v_target;
        v_off    = vout;
        iin_peak = 0.0;
        for (pulse = 0; pulse < PULSES; pulse++) begin
            v_off = minimum(v_off, vout);
            en = 1'b1;
            wait_for(T_PULSE_NS);
            v_end = vout;
            if (magnitude(v_end - v_target) > BAND * v_target)
                late++;
            if (magnitude(v_end - v_target) > magnitude(v_worst - v_target))
                v_worst = v_end;
            en = 1'b0;
            wait_for(T_PULSE_NS);
        end

        limit = maximum(ceiling(vin, 0.0), ceiling(vin, vin)) * (1.0 + dut.K_DRIVE) + dut.IQ_HI;
        if (late == 0) begin
            report("burst", finite(iin_peak) != 0.0 && iin_peak <= limit,
                   $sformatf("%0d of %0d on-times end within 1 %% of %.4f V, worst %.4f V; input current peak %.2f mA (start-up ceiling %.2f mA)",
                             PULSES, PULSES, v_target, v_worst, 1e3 * iin_peak, 1e3 * limit));
        end else begin
            t_equation = wake_equation(1'b1, vin, iload, v_off);
            report("burst", 1'b0,
                   $sformatf("%0d of %0d on-times end outside 1 %% of %.4f V, worst %.4f V, because the wake-up from %.3f V takes %.3f us by its equation against %.0f us on; input current peak %.2f mA",
                             late, PULSES, v_target, v_worst, v_off, t_equation * 1e6,
                             T_PULSE_NS * 1e-3, 1e3 * iin_peak));
        end
    endtask

    // ==========================================================================
    // Run
    // ==========================================================================

    initial begin
        steps    = 0;
        passed   = 0;
        total    = 0;
        iin_peak = 0.0;
        $display("fit: corner %s, core netlist %s, VIN_FIT %.2f V", `FUSRAIL_CORNER, `FUSRAIL_NETLIST,
                 dut.VIN_FIT);
        #(STEP_NS / 2);

        check_wake_up("wake_up", 1'b1, 1000);
        check_en_cycle();
        check_wake_up("wake_up_low", 1'b0, T_EMPTY_NS);
        check_full_load("full_load_high", 1'b1, I_FULL_HI);
        check_full_load("full_load_low", 1'b0, I_FULL_LO);
        check_load_step();
        check_burst();
        report("no_unknown", 1'b1,
               $sformatf("VOUT and IIN are numbers at every one of %0d steps", steps));

        $display("%0d of %0d checks pass", passed, total);
        $finish;
    end

endmodule
