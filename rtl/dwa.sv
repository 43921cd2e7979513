// ==============================================================================
// dwa.sv    data-weighted averaging pointer and rotator
// ==============================================================================
module dwa (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dwa_en,
    input  logic [7:0] therm,
    output logic [7:0] sel,
    output logic [3:0] dout
);

    logic [2:0]  pointer;
    logic [3:0]  count;
    logic [7:0]  code;
    logic [15:0] doubled;
    logic [7:0]  rotated;

    // Count set bits, so a bubble changes the count by one at most
    always_comb begin
        count = 4'd0;
        for (int k = 0; k < 8; k++)
            count = count + {3'd0, therm[k]};
    end

    // Rotate a clean thermometer code of that count
    assign code    = 8'((9'd1 << count) - 9'd1);
    assign doubled = {code, code} << pointer;
    assign rotated = doubled[15:8];

    // Registers on the falling edge of P1
    always_ff @(negedge clk or negedge rst_n) begin
        // Reset holds the mid code, so dac1 feeds back zero. The pointer
        // starts at unit 4, as if that code had just been used from unit 0.
        if (!rst_n) begin
            pointer <= 3'd4;
            sel     <= 8'b0000_1111;
            dout    <= 4'd4;
        end else begin
            sel  <= rotated;
            dout <= count;
            if (dwa_en)
                pointer <= pointer + count[2:0];
        end
    end

endmodule
