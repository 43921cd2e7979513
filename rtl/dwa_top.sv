// ==============================================================================
// dwa_top.sv    DWA logic as the macro runs it from its pins
// ==============================================================================
// RST_N asserts at once and is released through two registers, so the pointer
// leaves reset on a clock edge. DWA_EN is a static test pin that may change at
// any time, so it passes two registers too. Every register takes the falling
// edge of P1, as dwa does, and DOUT stays the register inside dwa.
module dwa_top (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dwa_en,
    input  logic [7:0] therm,
    output logic [7:0] sel,
    output logic [3:0] dout
);

    logic [1:0] rst_sync;
    logic [1:0] en_sync;

    // Reset synchroniser: asserts asynchronously, releases on the second edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            rst_sync <= 2'b00;
        else
            rst_sync <= {rst_sync[0], 1'b1};
    end

    // DWA_EN synchroniser, cleared with the reset so that it is never unknown
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            en_sync <= 2'b00;
        else
            en_sync <= {en_sync[0], dwa_en};
    end

    dwa core (
        .clk    (clk),
        .rst_n  (rst_sync[1]),
        .dwa_en (en_sync[1]),
        .therm  (therm),
        .sel    (sel),
        .dout   (dout)
    );

endmodule
