// ==============================================================================
// dwa_bench.sv    self-checking Icarus bench of the DWA logic
// ==============================================================================
// dwa_check holds a reference of the rotation written from the specification,
// not from the RTL, and compares SEL and DOUT with it every cycle. It takes the
// pins as the macro sees them, so any code source can feed it. The bench top
// drives dwa_top with corner cases and 2000 codes from a fixed seed, and prints
// "failures = N" as its last line.
`timescale 1ns / 1ps

// ------------------------------------------------------------------------------
// Reference and comparison
// ------------------------------------------------------------------------------
// STAGES is the depth of the synchronisers between the pins and dwa: the
// pointer leaves reset on the edge after STAGES edges with RST_N high, and
// DWA_EN counts STAGES edges after it was sampled. STAGES = 0 checks dwa alone.
// Outputs are compared on each rising edge of clk, half a period after the
// falling edge that registered them, and 1 ns after RST_N falls.
// Reset holds the mid code, four units from unit 0, so that dac1 feeds back
// zero, and the first code after it starts at unit 4.
module dwa_check #(
    parameter int STAGES = 2,
    parameter int SHOWN  = 20
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dwa_en,
    input  logic [7:0] therm,
    input  logic [7:0] sel,
    input  logic [3:0] dout,
    output int         failures,
    output int         pointer
);

    localparam int MID = 4;

    int         cycle     = 0;
    int         released  = 0;
    int         from      = 0;
    logic [7:0] want_sel  = 8'd0;
    logic [3:0] want_dout = 4'd0;
    logic       enabled [STAGES + 1];

    initial begin
        failures = 0;
        pointer  = MID;
        for (int k = 0; k <= STAGES; k++)
            enabled[k] = 1'b0;
    end

    // Count of set bits, so a bubble code counts the ones it holds
    function automatic int ones(input logic [7:0] code);
        int total = 0;
        for (int k = 0; k < 8; k++)
            if (code[k] === 1'b1)
                total++;
        return total;
    endfunction

    // Unit u is selected when it lies within count units from the pointer
    function automatic logic [7:0] units(input int start, input int count);
        logic [7:0] chosen;
        for (int u = 0; u < 8; u++)
            chosen[u] = ((u - start + 8) % 8) < count;
        return chosen;
    endfunction

    // Record one failure; the first SHOWN are printed, the rest only counted
    task automatic fail(input string what);
        failures++;
        if (failures <= SHOWN)
            $display("FAIL cycle %0d at %0.3f ns: %s", cycle, $realtime, what);
    endtask

    task automatic compare(input string when);
        if (sel !== want_sel || dout !== want_dout)
            fail($sformatf("%ssel %b dout %0d, expected sel %b dout %0d (from unit %0d)",
                           when, sel, dout, want_sel, want_dout, from));
    endtask

    // The model registers on the falling edge, as the specification says. The
    // enable that counts at this edge is the one sampled STAGES edges ago.
    always @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            released  = 0;
            pointer   = MID;
            from      = 0;
            want_sel  = units(0, MID);
            want_dout = 4'(MID);
            for (int k = 0; k <= STAGES; k++)
                enabled[k] = 1'b0;
        end else begin
            enabled[0] = dwa_en;
            if (released >= STAGES) begin
                from      = pointer;
                want_sel  = units(pointer, ones(therm));
                want_dout = 4'(ones(therm));
                if (enabled[STAGES] === 1'b1)
                    pointer = (pointer + ones(therm)) % 8;
                else if (enabled[STAGES] !== 1'b0)
                    fail("DWA_EN unknown at a falling edge");
            end else begin
                released++;
            end
            for (int k = STAGES; k > 0; k--)
                enabled[k] = enabled[k - 1];
        end
    end

    always @(posedge clk) begin
        compare("");
        cycle++;
    end

    always @(negedge rst_n) begin
        #1 compare("1 ns into reset: ");
    end

endmodule

// ------------------------------------------------------------------------------
// Bench top
// ------------------------------------------------------------------------------
module dwa_bench;

    localparam int RANDOM = 2000;

    logic       clk    = 1'b0;
    logic       rst_n;
    logic       dwa_en = 1'b1;
    logic [7:0] therm  = 8'd0;
    logic [7:0] sel;
    logic [3:0] dout;
    int         failures;
    int         pointer;
    int         seed   = 20261223;

    dwa_top dut (.*);

    dwa_check check (
        .clk      (clk),
        .rst_n    (rst_n),
        .dwa_en   (dwa_en),
        .therm    (therm),
        .sel      (sel),
        .dout     (dout),
        .failures (failures),
        .pointer  (pointer)
    );

    // 1.28 MHz, the rising edge first as P1 gives it
    always #390.625 clk = ~clk;

    function automatic logic [7:0] thermometer(input int count);
        return 8'((9'd1 << count) - 9'd1);
    endfunction

    // One code a cycle, 40 ns after the rising edge as the latches give it
    task automatic apply(input logic [7:0] code);
        @(posedge clk);
        #40 therm = code;
    endtask

    // Steer the pointer to a start value with one code, chosen once the code
    // before it has been registered
    task automatic steer(input int start);
        @(posedge clk);
        #40 therm = thermometer((start - pointer + 8) % 8);
    endtask

    // Outputs that the bench knows without the model, right after an edge
    task automatic expect_outputs(input logic [7:0] want_sel, input logic [3:0] want_dout, input string what);
        @(negedge clk);
        #5;
        if (sel !== want_sel || dout !== want_dout)
            check.fail($sformatf("%s: sel %b dout %0d, expected sel %b dout %0d",
                                 what, sel, dout, want_sel, want_dout));
    endtask

    // A release from reset: two codes fall in the synchroniser's edges and are
    // dropped while the mid code stays, then rotation starts from unit 4.
    task automatic release_reset(input string what);
        @(posedge clk);
        #100 rst_n = 1'b1;
        therm = 8'b1111_0000;
        expect_outputs(8'b0000_1111, 4'd4, {what, ", first edge after release"});
        apply(thermometer(6));
        expect_outputs(8'b0000_1111, 4'd4, {what, ", second edge after release"});
        apply(thermometer(3));
        expect_outputs(8'b0111_0000, 4'd3, {what, ", first code after release"});
        apply(thermometer(2));
        expect_outputs(8'b1000_0001, 4'd2, {what, ", second code after release"});
    endtask

    logic [7:0] code;
    int         pick;

    initial begin
        // Reset with no clock edge, held over one rising edge
        #5 rst_n = 1'b0;
        release_reset("power-up reset");

        // All zeros and all ones, alone and in runs
        repeat (3) apply(8'h00);
        repeat (3) apply(8'hFF);
        apply(8'h00);
        apply(8'hFF);
        apply(8'h00);

        // Every wrap of the pointer past 7 to 0, from every start value
        for (int start = 0; start < 8; start++)
            for (int count = 8 - start; count <= 8; count++) begin
                steer(start);
                apply(thermometer(count));
            end

        // Random codes: clean thermometer codes, single bubbles and any byte
        for (int n = 0; n < RANDOM; n++) begin
            pick = $unsigned($random(seed)) % 100;
            code = thermometer($unsigned($random(seed)) % 9);
            if (pick >= 90)
                code = 8'($random(seed));
            else if (pick >= 75)
                code = code ^ (8'd1 << ($unsigned($random(seed)) % 8));
            apply(code);

            // DWA_EN low for 40 cycles, set and cleared well away from the
            // falling edge so that the synchroniser's first stage is defined
            if (n == 600)
                dwa_en = 1'b0;
            if (n == 640) begin
                #560;
                dwa_en = 1'b1;
            end

            // Reset pulse in the middle of the run, asserted between edges
            // while SEL holds seven units, and held over two falling edges
            if (n == 1200) begin
                apply(thermometer(7));
                @(posedge clk);
                #150 rst_n = 1'b0;
                therm = thermometer(5);
                apply(8'hFF);
                release_reset("reset pulse");
            end
        end

        apply(8'h00);
        @(posedge clk);
        #1 $display("checked %0d cycles", check.cycle);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
