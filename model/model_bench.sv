// ==============================================================================
// model_bench.sv    drives the labdsm model and records DOUT
// ==============================================================================
`timescale 1ns / 1ps

module model_bench;

    localparam real PI = 3.14159265358979;

    logic       clk    = 1'b0;
    logic       rst_n  = 1'b1;
    logic       dwa_en = 1'b1;
    logic [4:0] trim   = 5'd0;
    real        vin    = 0.0;
    real        ripple = 0.0;
    logic [7:0] therm;
    logic [7:0] sel;
    logic [3:0] dout;

    labdsm_model dut (.*);

    // The DWA logic is checked against its reference rotation on the loop's
    // own codes, unless +check=0 stops the checker's clock, since the check
    // takes a quarter of a run's time.
    int   dwa_failures;
    bit   checking = 1'b1;
    logic check_clk;

    assign check_clk = clk & checking;

    dwa_check rotation (
        .clk      (check_clk),
        .rst_n    (rst_n),
        .dwa_en   (dwa_en),
        .therm    (therm),
        .sel      (sel),
        .dout     (dout),
        .failures (dwa_failures),
        .pointer  ()
    );

    // --------------------------------------------------------------------------
    // Stimulus from the command line
    // --------------------------------------------------------------------------
    int    cycles, reset_cycles, enable, code, output_file, trace_file;
    real   amplitude, frequency, level, ripple_amplitude, ripple_frequency, period, start;
    string path, trace_path;

    function automatic real plus_real(string name, real fallback);
        real value;
        return $value$plusargs({name, "=%f"}, value) ? value : fallback;
    endfunction

    function automatic int plus_int(string name, int fallback);
        int value;
        return $value$plusargs({name, "=%d"}, value) ? value : fallback;
    endfunction

    initial begin
        if (!$value$plusargs("out=%s", path) || !$value$plusargs("cycles=%d", cycles) || cycles < 1) begin
            $display("error: +out=FILE and +cycles=N are required");
            $fatal(1);
        end
        amplitude        = plus_real("amplitude", 0.0);
        frequency        = plus_real("frequency", 1.0e3);
        level            = plus_real("dc", 0.0);
        ripple_amplitude = plus_real("ripple", 0.0);
        ripple_frequency = plus_real("ripple_frequency", 1.0e3);
        start            = plus_real("start", 0.0);
        reset_cycles     = plus_int("reset_cycles", 1);
        enable           = plus_int("dwa", 1);
        code             = plus_int("trim", 0);
        checking         = (plus_int("check", 1) != 0);
        if (code < -16 || code > 15) begin
            $display("error: +trim must lie from -16 to 15");
            $fatal(1);
        end
        trim   = code[4:0];
        dwa_en = (enable != 0);

        output_file = $fopen(path, "w");
        if (output_file == 0) begin
            $display("error: can't write %s", path);
            $fatal(1);
        end

        // both integrator outputs and sel of each cycle, where +trace=FILE is given
        trace_file = 0;
        if ($value$plusargs("trace=%s", trace_path)) begin
            trace_file = $fopen(trace_path, "w");
            if (trace_file == 0) begin
                $display("error: can't write %s", trace_path);
                $fatal(1);
            end
        end

        // Reset is asserted just after time 0, so that its edge reaches every
        // register, and the parameters are read by then.
        #0.25 rst_n = 1'b0;
        #0.75;
        period = 1.0e9 / dut.fclk;

        // ----------------------------------------------------------------------
        // One clock cycle a pass
        // ----------------------------------------------------------------------
        // The input is taken where Cs1 stops sampling, at the end of phase 1,
        // and DOUT late in phase 2, as the transistor benches read it.
        for (int n = 0; n < cycles; n++) begin
            vin    = level + amplitude * $sin(2.0 * PI * frequency * (start + (n + 0.5) * period * 1.0e-9));
            ripple = ripple_amplitude * $sin(2.0 * PI * ripple_frequency * (start + (n + 0.75) * period * 1.0e-9));
            rst_n  = (n >= reset_cycles);
            clk    = 1'b1;
            #(period / 2.0);
            clk    = 1'b0;
            #(0.35 * period);
            $fdisplay(output_file, "%0d", dout);
            if (trace_file != 0)
                $fdisplay(trace_file, "%.9e %.9e %0d", dut.v1, dut.v2, sel);
            #(0.15 * period);
        end
        $fclose(output_file);
        if (trace_file != 0)
            $fclose(trace_file);
        if (checking)
            $display("dwa_failures = %0d", dwa_failures);
        else
            $display("dwa_check = off");
        $finish;
    end

endmodule
