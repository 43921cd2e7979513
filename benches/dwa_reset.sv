// ==============================================================================
// dwa_reset.sv    Icarus reset test of the DWA logic
// ==============================================================================
`timescale 1ns / 1ps

module dwa_reset;

    logic       clk    = 1'b0;
    logic       rst_n;
    logic       dwa_en = 1'b1;
    logic [7:0] therm  = 8'b0000_0111;
    logic [7:0] sel;
    logic [3:0] dout;
    int         unknown = 0;

    dwa_top dut (.*);

    always #390.625 clk = ~clk;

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

    // Reset with no clock edge, then run a few cycles
    initial begin
        #10 rst_n = 1'b0;
        #90;
        check("during reset");
        rst_n = 1'b1;

        repeat (4) begin
            @(posedge clk);
            therm = {therm[6:0], ~therm[7]};
        end
        @(posedge clk);
        check("after four clocks");

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
