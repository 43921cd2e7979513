// ==============================================================================
// dwa_reset.sv    Icarus reset test of the DWA logic
// ==============================================================================
`timescale 1ns / 1ps

module dwa_reset;

    localparam logic [7:0] MID_SEL  = 8'b0000_1111;
    localparam logic [3:0] MID_DOUT = 4'd4;

    logic       clk    = 1'b0;
    logic       rst_n;
    logic       dwa_en = 1'b1;
    logic [7:0] therm  = 8'b0000_0111;
    logic [7:0] sel;
    logic [3:0] dout;
    int         unknown = 0;
    int         wrong   = 0;

    dwa_top dut (.*);

    always #390.625 clk = ~clk;

    // A new thermometer code after each rising edge
    always @(posedge clk)
        therm <= {therm[6:0], ~therm[7]};

    // Count unknown output bits
    task automatic check(input string when);
        for (int k = 0; k < 8; k++)
            if ($isunknown(sel[k])) begin
                unknown++;
                $display("sel[%0d] unknown %s", k, when);
            end
        for (int k = 0; k < 4; k++)
            if ($isunknown(dout[k])) begin
                unknown++;
                $display("dout[%0d] unknown %s", k, when);
            end
    endtask

    // Count wrong codes on SEL and DOUT
    task automatic check_code(input logic [7:0] want_sel, input logic [3:0] want_dout, input string when);
        if (sel !== want_sel) begin
            wrong++;
            $display("sel %b %s, expected %b", sel, when, want_sel);
        end
        if (dout !== want_dout) begin
            wrong++;
            $display("dout %0d %s, expected %0d", dout, when, want_dout);
        end
    endtask

    // Reset with no clock edge, then run a few cycles
    initial begin
        #10 rst_n = 1'b0;
        #90;
        check("during reset");
        check_code(MID_SEL, MID_DOUT, "during reset");
        rst_n = 1'b1;

        // The synchroniser keeps the mid code over two falling edges, and the
        // third registers code 6 from unit 4
        @(negedge clk);
        #5 check_code(MID_SEL, MID_DOUT, "after the first edge of the release");
        @(negedge clk);
        #5 check_code(MID_SEL, MID_DOUT, "after the second edge of the release");
        @(negedge clk);
        #5 check_code(8'b1111_0011, 4'd6, "after the first code");

        repeat (2) @(posedge clk);
        check("after four clocks");

        $display("reset_code_errors = %0d", wrong);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
