// ==============================================================================
// dwa_cosim.sv    one-vector wrapper of dwa_top for d_cosim
// ==============================================================================
// The port order of the generated model does not follow the source, so every
// signal travels in one input and one output vector.
module dwa_cosim (
    input  logic [10:0] din,
    output logic [11:0] dq
);

    dwa_top core (
        .clk    (din[0]),
        .rst_n  (din[1]),
        .dwa_en (din[2]),
        .therm  (din[10:3]),
        .sel    (dq[7:0]),
        .dout   (dq[11:8])
    );

endmodule
