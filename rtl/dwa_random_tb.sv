// ==============================================================================
// dwa_random_tb.sv    replays codes from a file through dwa
// ==============================================================================
`timescale 1ns / 1ps

module dwa_random_tb;

    localparam int DEPTH = 4096;

    logic       clk    = 1'b0;
    logic       rst_n;
    logic       dwa_en = 1'b0;
    logic [7:0] therm  = 8'd0;
    logic [7:0] sel;
    logic [3:0] dout;
    logic [8:0] stimulus [DEPTH];
    string      path;
    int         cycles;

    dwa dut (.*);

    // One line a cycle: bit 8 is dwa_en, bits 7 to 0 the thermometer code
    initial begin
        if (!$value$plusargs("codes=%s", path) || !$value$plusargs("cycles=%d", cycles)) begin
            $display("error: +codes=FILE and +cycles=N are required");
            $fatal(1);
        end
        if (cycles < 1 || cycles > DEPTH) begin
            $display("error: cycles out of range");
            $fatal(1);
        end
        for (int n = 0; n < DEPTH; n++)
            stimulus[n] = 9'bx;
        $readmemh(path, stimulus, 0, cycles - 1);

        // Outputs in reset and right after its release, ahead of any edge
        #10 rst_n = 1'b0;
        #5  $display("reset sel %02h dout %01h", sel, dout);
        #5  rst_n = 1'b1;
        #1  $display("release sel %02h dout %01h", sel, dout);

        // Inputs change while clk is high, as the latches do after the strobe
        for (int n = 0; n < cycles; n++) begin
            #100 clk = 1'b1;
            #50  {dwa_en, therm} = stimulus[n];
            #240 clk = 1'b0;
            #50  $display("cycle %0d sel %02h dout %01h", n, sel, dout);
        end
        $finish;
    end

endmodule
