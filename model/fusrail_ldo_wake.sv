// ------------------------------------------------------------------------------
// fusrail_ldo_wake.sv  wake-up table of the model from enable
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

module fusrail_ldo_wake;

    localparam real STEP_NS = 10;
    localparam real T_EN_NS = 1000;

    logic en    = 1'b0;
    logic range = 1'b0;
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
    // Plusargs
    // ==========================================================================

    // A number must fill the whole argument, so "1m" or "2.2V" is refused. The
    // scan returns 1 or -1 for a bare number, depending on the simulator.
    function automatic real number(input string name, input string text);
        real    value;
        string  rest;
        integer count;
        value = 0.0;
        rest  = "";
        count = $sscanf(text, "%f%s", value, rest);
        if (text == "" || count == 0 || rest != "" || !(value > -1e30 && value < 1e30))
            $fatal(1, "fusrail_ldo_wake: +%s=%s is not a number", name, text);
        return value;
    endfunction

    function automatic real required(input string name);
        string text;
        if (!$value$plusargs({name, "=%s"}, text))
            $fatal(1, "fusrail_ldo_wake: +%s= is required", name);
        return number(name, text);
    endfunction

    // ==========================================================================
    // Run
    // ==========================================================================

    initial #(T_EN_NS) en = 1'b1;

    initial begin
        string text;
        string path;
        real   t_end;
        integer file;

        if (!$value$plusargs("range=%s", text) || !(text == "0" || text == "1"))
            $fatal(1, "fusrail_ldo_wake: +range=0 or +range=1 is required");
        range = (text == "1");
        iload = required("iload");
        vin   = required("vin");
        if (!(vin > 0.0))
            $fatal(1, "fusrail_ldo_wake: +vin=%g is not positive", vin);
        t_end = 60e-6;
        if ($value$plusargs("t_end=%s", text))
            t_end = number("t_end", text);
        if (!(t_end * 1e9 > T_EN_NS))
            $fatal(1, "fusrail_ldo_wake: +t_end=%g ends before EN rises", t_end);
        if (!$value$plusargs("out=%s", path))
            $fatal(1, "fusrail_ldo_wake: +out= is required");
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "fusrail_ldo_wake: cannot write %s", path);

        // Rows fall between the model's steps, so that no row races an update.
        $fwrite(file, "time v(vout) i(vin) v(en)\n");
        #(STEP_NS / 2);
        while ($realtime * 1e-9 <= t_end) begin
            $fwrite(file, "%.9e %.9e %.9e %.9e\n", $realtime * 1e-9, vout, iin, en ? vin : 0.0);
            #(STEP_NS);
        end
        $fclose(file);
        $finish;
    end

endmodule
